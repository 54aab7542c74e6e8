#!/usr/bin/python3
"""Draws the datasheet's plots from signoff run folders."""

import argparse
import glob
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import (CENTRE, FULL_SCALE, HALF_RANGE, MeasureError, cubic_fit, evaluate,  # noqa: E402
                     ideal_code, parse_integer, parse_number, read_figures, read_pairs, read_text,
                     read_wrdata)

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LEVELS = {"020": 0.2, "045": 0.45, "070": 0.70}
LEVEL_COLOURS = {"020": "tab:purple", "045": "tab:orange", "070": "tab:cyan"}
DRIFT_CELLS = {"code_0": 0.8, "code_1": 0.5, "code_10": 0.2}
DRIFT_COLOURS = {"code_0": "tab:red", "code_1": "tab:green", "code_10": "tab:blue"}
NOMINAL_SLOPE = 97.3e3
TRIM_CODES = 256
SWEEP_STEPS = 4
SIZE = (5, 3.5)
DPI = 100


# run folders

def locate(folders, bench, corner, name):
    """First folders[i]/bench/corner/name that exists."""
    for folder in folders:
        path = os.path.join(folder, bench, corner, name)
        if os.path.isfile(path):
            return path
    raise MeasureError(f"no {bench}/{corner}/{name} in {', '.join(folders)}")


def core_source(path):
    """'extracted' or 'schematic', from the mr_core heading of a run's cells.spice."""
    for line in read_text(path).splitlines()[:20]:
        words = line.replace(",", " ").split()
        if words[:2] == ["*", "mr_core"]:
            return "extracted" if "extracted" in words else "schematic"
    raise MeasureError(f"{path}: no mr_core heading in its first lines")


# file parsers

def read_sweep(path):
    """Input levels and codes of the cal bench's sweep, in rising order of input."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["input_v", "code"]:
        raise MeasureError(f"{path}: no header 'input_v code'")
    levels, codes = [], []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: garbled line {' '.join(fields)!r}")
        levels.append(parse_number(fields[0], f"{path}:{number}: input"))
        codes.append(parse_integer(fields[1], f"{path}:{number}: code"))
    if len(codes) < 2:
        raise MeasureError(f"{path}: fewer than two conversions")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError(f"{path}: input levels do not rise")
    return levels, codes


def read_parameters(path):
    """Model parameters as a dict, from 'name value' lines."""
    parameters = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: garbled line {line.strip()!r}")
        name, text = fields
        if name in parameters:
            raise MeasureError(f"{path}:{number}: {name} twice")
        parameters[name] = parse_number(text, f"{path}:{number}: {name}")
    if not parameters:
        raise MeasureError(f"{path}: empty")
    return parameters


def read_loop(path):
    """Frequency, loop gain in dB and phase in degrees from the stability bench."""
    columns = read_wrdata(path, ["frequency", "loop_db", "loop_deg"])
    frequency = columns["frequency"]
    if (frequency <= 0).any() or (frequency[1:] <= frequency[:-1]).any():
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return frequency, columns["loop_db"], columns["loop_deg"]


# figures

def read_drift(folder):
    """(temperature, {cell: signed code error}) of each capture of a drift sweep, by temperature."""
    logs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
    if not logs:
        raise MeasureError(f"no drift captures in {folder}")
    points = []
    for path in logs:
        figures = read_figures(path, ["capture_temp_c", *DRIFT_CELLS])
        points.append((figures["capture_temp_c"],
                       {name: figures[name] - ideal_code(volts) for name, volts in DRIFT_CELLS.items()}))
    temperatures = [temp for temp, _ in points]
    if len(set(temperatures)) != len(temperatures):
        raise MeasureError(f"{folder}: two captures at one temperature")
    return sorted(points, key=lambda point: point[0])


def code_errors(levels, codes):
    """Code minus the ideal (V - 0.2 V) / LSB of each conversion, in LSB."""
    if len(levels) != len(codes):
        raise MeasureError("code error: levels and codes differ in length")
    return [code - ideal_code(level) for level, code in zip(levels, codes)]


def mean_per_code(errors, steps=4):
    """Running mean of the code error over one LSB (steps conversions), which takes out
    the quantisation sawtooth of a sweep at steps per LSB. Returns one value per window,
    placed at the window's centre."""
    if steps < 1 or len(errors) < steps:
        raise MeasureError(f"code error: {len(errors)} conversions for a mean over {steps}")
    return [sum(errors[k:k + steps]) / steps for k in range(len(errors) - steps + 1)]


def slope_shares(parameters, nominal=NOMINAL_SLOPE):
    """Ramp slope of trim codes 0 to 255 as a share of the nominal slope."""
    shares = []
    for code in range(TRIM_CODES):
        name = f"ramp_slope_{code}"
        if name not in parameters:
            raise MeasureError(f"no {name} among the model parameters")
        if parameters[name] <= 0:
            raise MeasureError(f"{name} = {parameters[name]:g} is not positive")
        shares.append(parameters[name] / nominal)
    return shares


def nonlinearity(applied, read, points=121):
    """NL(S) = (a2 S^2 + a3 S^3) / (a1 FS) in %FS over the input range, and each cell's
    distance from the fit's straight part in the same units.

    Returns (curve inputs, curve NL, cell inputs, cell deviations).
    """
    a0, a1, a2, a3 = cubic_fit(applied, read)
    if a1 <= 0:
        raise MeasureError(f"fit: gain a1 = {a1:g} is not positive")
    scale = 100 / (a1 * FULL_SCALE)
    signals = [-HALF_RANGE + 2 * HALF_RANGE * k / (points - 1) for k in range(points)]
    curve = [(a2 * s * s + a3 * s ** 3) * scale for s in signals]
    deviations = [(y - evaluate([a0, a1], v - CENTRE)) * scale for v, y in zip(applied, read)]
    return [CENTRE + s for s in signals], curve, list(applied), deviations


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def figure(plt, title, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, layout="constrained")
    fig.suptitle(title, fontsize=9)
    return fig, axes


def style(axes):
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)


def draw_code_error(plt, folders, into):
    fig, axes = figure(plt, "Code error after calibration, model (cal bench)")
    for corner in CORNERS:
        levels, codes = read_sweep(locate(folders, "cal", corner, "sweep.txt"))
        errors = code_errors(levels, codes)
        means = mean_per_code(errors, SWEEP_STEPS)
        centres = [sum(levels[k:k + SWEEP_STEPS]) / SWEEP_STEPS for k in range(len(means))]
        axes.plot(levels, errors, ".", color=COLOURS[corner], markersize=1, alpha=0.25)
        axes.plot(centres, means, STYLES[corner], color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.set_xlim(0.2, 0.8)
    axes.set_xlabel("input (V)", fontsize=8)
    axes.set_ylabel("code error (LSB)", fontsize=8)
    axes.set_ylim(-1.25, 2.25)
    axes.legend(fontsize=7, loc="upper center", ncol=3, title="dots: conversions, lines: mean over 1 LSB",
                title_fontsize=7)
    style(axes)
    fig.savefig(os.path.join(into, "code_error.png"))
    plt.close(fig)


def draw_nonlinearity(plt, folders, into):
    sources = set()
    curves = {}
    for corner in CORNERS:
        sources.add(core_source(locate(folders, "linearity", corner, "cells.spice")))
        pairs = read_pairs(locate(folders, "linearity", corner, "linearity_pairs.txt"))
        curves[corner] = nonlinearity([v for v, _ in pairs], [y for _, y in pairs])
    source = " and ".join(sorted(sources))
    fig, axes = figure(plt, f"Nonlinearity of cell and buffer, {source} mr_core (linearity bench)")
    for corner, (inputs, curve, cells, deviations) in curves.items():
        axes.plot(inputs, curve, STYLES[corner], color=COLOURS[corner], linewidth=1, label=corner)
        axes.plot(cells, deviations, "o", color=COLOURS[corner], markersize=3, fillstyle="none")
    axes.set_xlabel("applied input (V)", fontsize=8)
    axes.set_ylabel("NL (%FS)", fontsize=8)
    axes.legend(fontsize=7, title="lines: cubic fit, circles: cells", title_fontsize=6)
    style(axes)
    fig.savefig(os.path.join(into, "nonlinearity.png"))
    plt.close(fig)


def draw_ramp_slope(plt, folders, into):
    fig, axes = figure(plt, "Ramp slope against trim, model parameters (cal bench block runs)")
    for corner in CORNERS:
        shares = slope_shares(read_parameters(locate(folders, "cal", corner, "model_parameters.txt")))
        axes.plot(range(TRIM_CODES), shares, STYLES[corner], color=COLOURS[corner], linewidth=1, label=corner)
    axes.axhline(1.0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code", fontsize=8)
    axes.set_ylabel("slope / 97.3 V/ms", fontsize=8)
    axes.set_xlim(0, TRIM_CODES - 1)
    axes.legend(fontsize=7)
    style(axes)
    fig.savefig(os.path.join(into, "ramp_slope.png"))
    plt.close(fig)


def draw_buffer_loop(plt, folders, into):
    fig, (gain, phase) = figure(plt, "mr_buf loop gain with mr_comp load, schematic (stability bench)", rows=2)
    for corner in CORNERS:
        for level, volts in LEVELS.items():
            path = locate(folders, "stability", corner, f"buf_loop_{level}.txt")
            frequency, loop_db, loop_deg = read_loop(path)
            label = f"{volts:.2f} V" if corner == "tt" else None
            gain.semilogx(frequency, loop_db, STYLES[corner], color=LEVEL_COLOURS[level], linewidth=0.8,
                          label=label)
            phase.semilogx(frequency, loop_deg, STYLES[corner], color=LEVEL_COLOURS[level], linewidth=0.8)
    for corner in CORNERS:
        phase.plot([], [], STYLES[corner], color="black", linewidth=0.8, label=corner)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylabel("gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=6, loc="upper right")
    phase.legend(fontsize=6, loc="lower left")
    style(gain)
    style(phase)
    fig.savefig(os.path.join(into, "buffer_loop.png"))
    plt.close(fig)


def draw_drift(plt, folder, into):
    points = read_drift(folder)
    fig, axes = figure(plt, "Code error against temperature, calibrated at 27 C (capture_drift, tt)")
    temperatures = [temp for temp, _ in points]
    for name, volts in DRIFT_CELLS.items():
        axes.plot(temperatures, [errors[name] for _, errors in points], "o-", color=DRIFT_COLOURS[name],
                  linewidth=1, markersize=3, label=f"{volts:.1f} V")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("temperature of the capture (C)", fontsize=8)
    axes.set_ylabel("code error (LSB)", fontsize=8)
    largest = max(abs(errors[name]) for _, errors in points for name in DRIFT_CELLS)
    axes.set_ylim(-max(2, largest + 1), max(2, largest + 1))
    axes.legend(fontsize=7)
    style(axes)
    fig.savefig(os.path.join(into, "code_drift.png"))
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots into doc/.")
    parser.add_argument("folders", nargs="*", default=[os.path.join(ROOT, "build", "signoff", "modramp", "spec")],
                        help="folders holding BENCH/CORNER run folders, searched in order")
    parser.add_argument("--into", default=HERE, help="folder for the PNG files")
    parser.add_argument("--drift", help="capture_drift folder of a drift sweep (make drift-sweep)")
    args = parser.parse_args(argv)

    plt = pyplot()
    try:
        if args.drift:
            draw_drift(plt, args.drift, args.into)
            return 0
        for draw in (draw_code_error, draw_nonlinearity, draw_ramp_slope, draw_buffer_loop):
            draw(plt, args.folders, args.into)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
