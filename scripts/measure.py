"""Fits and error figures for the modramp benches."""

import math
import os
import re
import sys

import numpy
from numpy.polynomial import polynomial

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

def polyfit(x, y, degree):
    """Least-squares coefficients c0..c_degree of y = sum c_k x^k."""
    if len(x) != len(y):
        raise MeasureError("fit: x and y differ in length")
    if len(x) <= degree:
        raise MeasureError(f"fit: {len(x)} points for degree {degree}")
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if not (numpy.isfinite(x).all() and numpy.isfinite(y).all()):
        raise MeasureError("fit: input is not finite")
    try:
        coefficients, (_, rank, _, _) = polynomial.polyfit(x, y, degree, full=True)
    except numpy.linalg.LinAlgError as error:
        raise MeasureError(f"fit: {error}") from None
    if rank <= degree:
        raise MeasureError("fit: singular system, too few distinct levels")
    return [float(c) for c in coefficients]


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


# waveforms

def series(time, values, what):
    """Time and values as finite float arrays of equal length, with time in order."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"{what}: time and values differ in shape")
    if len(time) < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not (numpy.isfinite(time).all() and numpy.isfinite(values).all()):
        raise MeasureError(f"{what}: not finite")
    if (numpy.diff(time) < 0).any():
        raise MeasureError(f"{what}: time runs backwards")
    return time, values


def check_span(time, t_from, t_to, what):
    if not t_from < t_to:
        raise MeasureError(f"{what}: window {t_from:g} to {t_to:g} is empty")
    if t_from < time[0] or t_to > time[-1]:
        raise MeasureError(f"{what}: window {t_from:g} to {t_to:g} lies outside "
                           f"the data, {time[0]:g} to {time[-1]:g}")


def value_at(time, values, when):
    """Value at one time, by linear interpolation."""
    time, values = series(time, values, "value")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"value: {when:g} lies outside the data, {time[0]:g} to {time[-1]:g}")
    return float(numpy.interp(when, time, values))


def window(time, values, t_from, t_to):
    """Points from t_from to t_to, with interpolated end points."""
    inside = (time > t_from) & (time < t_to)
    ends = numpy.interp([t_from, t_to], time, values)
    return (numpy.concatenate(([t_from], time[inside], [t_to])),
            numpy.concatenate(([ends[0]], values[inside], [ends[1]])))


def crossing_time(time, values, level, rising=True, after=None, last=False):
    """Time at which values cross level, linearly interpolated; the first one after
    'after', or the last one."""
    time, values = series(time, values, "crossing")
    before, behind = values[:-1], values[1:]
    if rising:
        edges = numpy.flatnonzero((before < level) & (behind >= level))
    else:
        edges = numpy.flatnonzero((before > level) & (behind <= level))
    fraction = (level - before[edges]) / (behind[edges] - before[edges])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    if after is not None:
        times = times[times >= after]
    if not len(times):
        edge = "rising" if rising else "falling"
        since = "" if after is None else f" after {after:g}"
        raise MeasureError(f"crossing: no {edge} crossing of {level:g}{since}")
    return float(times[-1] if last else times[0])


def average(time, values, t_from, t_to):
    """Trapezoidal mean over t_from to t_to."""
    time, values = series(time, values, "average")
    check_span(time, t_from, t_to, "average")
    time, values = window(time, values, t_from, t_to)
    area = numpy.sum((values[1:] + values[:-1]) * numpy.diff(time)) / 2
    return float(area / (t_to - t_from))


def settle_time(time, values, start, final_from, final_to, tolerance):
    """Time from start until values enter the band of +-tolerance around their
    average over final_from to final_to, for good.

    The entry is interpolated on the band's edge after the last point outside,
    and a signal still outside at final_to has not settled.
    """
    time, values = series(time, values, "settling")
    final = average(time, values, final_from, final_to)
    if final == 0:
        raise MeasureError("settling: final value is zero, so the band is empty")
    if not start < final_from:
        raise MeasureError(f"settling: start {start:g} is not before the final window")
    check_span(time, start, final_to, "settling")
    band = tolerance * abs(final)
    time, values = window(time, values, start, final_to)
    outside = numpy.flatnonzero(abs(values - final) > band)
    if not len(outside):
        return 0.0
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasureError(f"settling: outside the band at {final_to:g}")
    edge = final + math.copysign(band, values[k] - final)
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start)


def slope_share(t_a, t_b, v_a, v_b, nominal):
    """Slope between two points of a ramp, as a share of the nominal slope."""
    if not t_b > t_a:
        raise MeasureError(f"slope: second time {t_b:g} is not after the first {t_a:g}")
    if not nominal > 0:
        raise MeasureError(f"slope: nominal slope {nominal:g} is not positive")
    return (v_b - v_a) / (t_b - t_a) / nominal


def ramp_wake_error_pct(first_a, first_b, settled_a, settled_b):
    """Slope of the first ramp after a wake against a settled one, in % (positive
    when the first is steeper), from the times at which each passes the same two
    levels."""
    first = first_b - first_a
    settled = settled_b - settled_a
    if not (first > 0 and settled > 0):
        raise MeasureError(f"ramp wake: level times out of order, first ramp {first:g} s, "
                           f"settled ramp {settled:g} s")
    return (settled / first - 1) * 100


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


def read_wrdata(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0]
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        if header.count(name) > 1:
            raise MeasureError(f"{path}: column {name} twice")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled row {' '.join(fields)!r}") from None
    table = numpy.array(rows)
    if not numpy.isfinite(table).all():
        raise MeasureError(f"{path}: not finite")
    return {name: table[:, header.index(name)] for name in names}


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


def analysis_temperatures(path):
    """Temperatures of the analyses in an ngspice log, from its 'Doing analysis at TEMP' lines."""
    found = re.findall(r"^\s*Doing analysis at TEMP\s*=\s*(\S+)", read_text(path), re.M)
    if not found:
        raise MeasureError(f"{path}: no 'Doing analysis at TEMP' line")
    return [parse_number(text, f"{path}: analysis temperature") for text in found]


def falling_edge(time, values, after):
    """Time at which a logic node falls through half the level it has at 'after'."""
    high = value_at(time, values, after)
    if not high > 0:
        raise MeasureError(f"falling edge: the node is at {high:g} V at {after:g} s, not high")
    return crossing_time(time, values, 0.5 * high, rising=False, after=after)


def pin_error_lsb(time, pin, source_v, when):
    """A pin's voltage against its source at one time, in LSB (positive when the pin is high)."""
    return (value_at(time, pin, when) - source_v) / LSB


def pin_charge(time, pin, source_v, resistance, decoupling, t_from, t_to):
    """Charge that a pin draws from its source between two times: the current through
    the source resistance, plus what the decoupling capacitor gave up."""
    if resistance <= 0:
        raise MeasureError(f"pin charge: resistance {resistance:g}")
    t, v = window(time, pin, t_from, t_to)
    drop = source_v - v
    through = float(numpy.sum(0.5 * (drop[1:] + drop[:-1]) * numpy.diff(t))) / resistance
    return through + decoupling * (float(v[0]) - float(v[-1]))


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
        "release": (),
        "cross": ("chan", "picoseconds"),
        "input": ("nanovolts",),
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


# code sweep

def code_transitions(levels, codes, first, last):
    """Input level at which the code first reaches each of first..last, from a rising sweep."""
    if len(levels) != len(codes) or len(levels) < 2:
        raise MeasureError("sweep: levels and codes differ in length or are too few")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("sweep: levels do not rise")
    transitions = {}
    for level, code in zip(levels, codes):
        for target in range(first, last + 1):
            if target not in transitions and code >= target:
                transitions[target] = level
    missing = [k for k in range(first, last + 1) if k not in transitions]
    if missing:
        raise MeasureError(f"sweep: code {missing[0]} is never reached")
    return [transitions[k] for k in range(first, last + 1)]


def inl_lsb(transitions):
    """Largest distance of a transition from the line through the end transitions, in
    LSB of that line."""
    if len(transitions) < 3:
        raise MeasureError("inl: fewer than three transitions")
    step = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if step <= 0:
        raise MeasureError("inl: the end transitions do not rise")
    return max(abs(level - (transitions[0] + k * step)) / step
               for k, level in enumerate(transitions))
