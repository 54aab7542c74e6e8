"""Fits and error figures for the modramp benches."""

import math
import os
import re
import sys

FULL_SCALE = 0.6
LSB = FULL_SCALE / 256
RANGE_LOW = 0.2
CENTRE = 0.5
HALF_RANGE = 0.3


class MeasureError(Exception):
    pass


# numbers

def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: not finite: {text!r}")
    return value


def parse_integer(text, what):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not an integer: {text!r}") from None


def worst(values, what):
    values = list(values)
    if not values:
        raise MeasureError(f"{what}: no values")
    return max(values)


# least squares

def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("fit: singular system, too few distinct levels")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    solution = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = total / rows[row][row]
    return solution


def polyfit(x, y, degree):
    """Least-squares coefficients c0..c_degree of y = sum c_k x^k."""
    if len(x) != len(y):
        raise MeasureError("fit: x and y differ in length")
    if len(x) <= degree:
        raise MeasureError(f"fit: {len(x)} points for degree {degree}")

    # scaled abscissa keeps the normal equations well conditioned
    scale = max(abs(value) for value in x) or 1.0
    u = [value / scale for value in x]
    size = degree + 1
    matrix = [[sum(p ** (i + j) for p in u) for j in range(size)] for i in range(size)]
    vector = [sum(q * p ** i for p, q in zip(u, y)) for i in range(size)]
    scaled = solve(matrix, vector)
    return [c / scale ** k for k, c in enumerate(scaled)]


def evaluate(coefficients, x):
    return sum(c * x ** k for k, c in enumerate(coefficients))


# cell linearity

def cubic_fit(applied, read):
    """a0..a3 of read = a0 + a1 S + a2 S^2 + a3 S^3 with S = V - 0.5 V."""
    signal = [v - CENTRE for v in applied]
    return polyfit(signal, read, 3)


def nonlinearity_pct(coefficients, half_range=HALF_RANGE, full_scale=FULL_SCALE):
    """NL = max over |S| <= half_range of |a2 S^2 + a3 S^3| / (a1 FS), in %."""
    _, a1, a2, a3 = coefficients
    if a1 <= 0:
        raise MeasureError(f"fit: gain a1 = {a1:g} is not positive")

    # the bend peaks at an end of the range or where its slope is zero
    points = [-half_range, half_range]
    if a3 != 0:
        turn = -2 * a2 / (3 * a3)
        if abs(turn) <= half_range:
            points.append(turn)
    bend = max(abs(a2 * s * s + a3 * s ** 3) for s in points)
    return 100 * bend / (a1 * full_scale)


def fit_residual_pct(applied, read, coefficients, full_scale=FULL_SCALE):
    """Largest |read - fit| over the points, in % of a1 FS."""
    a1 = coefficients[1]
    residuals = [abs(y - evaluate(coefficients, v - CENTRE)) for v, y in zip(applied, read)]
    return 100 * worst(residuals, "fit residual") / (a1 * full_scale)


def cells_on_line(applied, read, gain, tolerance_lsb=6):
    """Cells whose read-back lies within tolerance_lsb x gain of the line through all."""
    intercept, slope = polyfit(applied, read, 1)
    limit = tolerance_lsb * LSB * gain
    return sum(1 for v, y in zip(applied, read) if abs(y - (intercept + slope * v)) <= limit)


def cell_gain_error_lsb(applied, read, low, high, codes=256):
    """Worst cell's gain against the line through cells low and high, as its error at full scale.

    A cell's gain is taken from the low reference's point to its own, since the bus
    is precharged to that reference. Cells at the low reference's level are skipped.
    """
    if len(applied) != len(read):
        raise MeasureError("gain: applied and read differ in length")
    span = applied[high] - applied[low]
    if span <= 0:
        raise MeasureError("gain: the high reference does not lie above the low one")
    reference = (read[high] - read[low]) / span
    if reference <= 0:
        raise MeasureError(f"gain: reference gain {reference:g} is not positive")
    errors = []
    for cell, (v, y) in enumerate(zip(applied, read)):
        if cell in (low, high) or abs(v - applied[low]) < 1e-6:
            continue
        gain = (y - read[low]) / (v - applied[low])
        errors.append(abs(gain / reference - 1) * codes)
    return worst(errors, "cell gain errors")


# conversion

def ideal_code(volts):
    return (volts - RANGE_LOW) / LSB


def code_error_lsb(code, volts):
    return abs(code - ideal_code(volts))


# files

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def read_figures(path, names):
    """Values of the 'name = number' lines for each name; the last line counts."""
    found = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S*)(.*?)\s*$")

    # ngspice's .meas adds 'from= ... to= ...' or 'at= ...' after the value
    tail = re.compile(r"(\s+[a-z]+=\s*[-+.0-9eE]+)*")
    for line in read_text(path).splitlines():
        match = pattern.match(line)
        if match and match.group(1) in names:
            what = f"{path}: {match.group(1)}"
            if not tail.fullmatch(match.group(3)):
                raise MeasureError(f"{what}: garbled line {line.strip()!r}")
            found[match.group(1)] = parse_number(match.group(2), what)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found


def read_time_points(path):
    """Transient time points of the last run in an ngspice log, from 'rusage tranpoints'."""
    counts = re.findall(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", read_text(path), re.M)
    if not counts:
        raise MeasureError(f"{path}: no 'Transient timepoints' line from rusage")
    return parse_integer(counts[-1], f"{path}: Transient timepoints")


def read_pairs(path):
    """(applied, read) per cell from the linearity bench's table, in cell order."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["cell", "applied_v", "read_v"]:
        raise MeasureError(f"{path}: no header 'cell applied_v read_v'")
    pairs = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise MeasureError(f"{path}: garbled line {' '.join(fields)!r}")
        cell = parse_integer(fields[0], f"{path}: cell")
        if cell in pairs:
            raise MeasureError(f"{path}: cell {cell} twice")
        pairs[cell] = (parse_number(fields[1], f"{path}: cell {cell} applied"),
                       parse_number(fields[2], f"{path}: cell {cell} read"))
    if not pairs:
        raise MeasureError(f"{path}: no cells")
    return [pairs[cell] for cell in sorted(pairs)]


def read_events(path):
    """Controller events as dicts with time_ns and kind, plus their fields."""
    layouts = {
        "raw": ("chan", "raw", "trim"),
        "code": ("chan", "code", "trim", "offset"),
        "cal_done": ("trim", "offset"),
        "cal_fail": ("trim", "offset"),
        "wr_fall": (),
        "pd": ("level",),
    }
    events = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) < 2 or fields[1] not in layouts:
            raise MeasureError(f"{where}: unknown event {line.strip()!r}")
        names = layouts[fields[1]]
        if len(fields) != 2 + len(names):
            raise MeasureError(f"{where}: garbled event {line.strip()!r}")
        event = {"time_ns": parse_number(fields[0], f"{where}: time"), "kind": fields[1]}
        for name, text in zip(names, fields[2:]):
            event[name] = parse_integer(text, f"{where}: {name}")
        if event.get("level", 0) not in (0, 1):
            raise MeasureError(f"{where}: pd level {event['level']}")
        events.append(event)
    return events


# post scripts

def post_main(name, measure_folder):
    """Run a bench's post script: measure_folder(folder) gives name/value pairs."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = measure_folder(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in lines:
        print(f"{figure} = {value:.6g}")
    return 0
