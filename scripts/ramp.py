"""Slope, start, linearity, wake, reset charge, supply and temperature figures of the ramp bench."""

import os
import re
import sys

import numpy

from measure import (MeasureError, average, check_span, crossing_time, pin_charge, post_main,
                     read_wrdata, value_at)

RAMP_LSB = 1.95e-3
NOMINAL_SLOPE = 97.3e3
CODES = 256

# bench timing
T_GO = 2.3801e-6
T_SEARCH = 2.39e-6

# The slope is taken from 0.2 to 0.70 V, and the linearity up to 0.76 V so
# that the ramp keeps its headroom above full scale at ss_cold.
LEVEL_LOW = 0.2
LEVEL_HIGH = 0.70
LEVEL_TOP = 0.76

# windows of the settled and wake slopes and of the supply currents
SLOPE_FROM, SLOPE_TO = 2.48e-6, 2.88e-6
RUN_FROM, RUN_TO = 3.4e-6, 5.4e-6
OFF_FROM, OFF_TO = 0.5e-6, 0.95e-6

COLUMNS = ["time", "v(ramp)", "v(vref_lo)", "i(vdda)"]

# reset after the wake run's ramp passes full scale: pre is high for the first
# step, then the ramp sits on the pin until the next release
PRE_HIGH = 120e-9
RESET_GAP = 420e-9
RESET_LEAD = 5e-9
COPY_AVERAGE = 10e-9
REF_LO = 0.2
FULL_SCALE = 0.79
REF_LO_RESISTANCE = 1e3
RESET_COLUMNS = ["time", "v(ramp)", "v(vref_lo)", "v(x1.copy)"]

# runs at each end of the temperature range, with the temperature asked
TEMPERATURE_RUNS = {"cold": -40.0, "hot": 85.0}
TEMPERATURE_TOLERANCE = 1e-3

# every transient of the deck, each followed by its rusage line
RUNS = ["128", "0", "255", "wake", "vdda", "vccd", "cold", "hot"]


def read_run(folder, name):
    wave = read_wrdata(os.path.join(folder, f"ramp_{name}.txt"), COLUMNS)
    return wave["time"], wave["v(ramp)"], wave["v(vref_lo)"], wave["i(vdda)"]


def ramp_slope(time, ramp):
    """Slope from LEVEL_LOW to LEVEL_HIGH, and the time of LEVEL_LOW."""
    t_low = crossing_time(time, ramp, LEVEL_LOW, after=T_SEARCH)
    t_high = crossing_time(time, ramp, LEVEL_HIGH, after=T_SEARCH)
    if not t_high > t_low:
        raise MeasureError(f"ramp passes {LEVEL_HIGH} V before {LEVEL_LOW} V")
    return (LEVEL_HIGH - LEVEL_LOW) / (t_high - t_low), t_low


def slope_and_start(time, ramp, reference):
    """Slope, and the start below the reference at the release in LSB, where the
    start is the slope's line taken back from LEVEL_LOW."""
    slope, t_low = ramp_slope(time, ramp)
    start = LEVEL_LOW - slope * (t_low - T_GO)
    return slope, (value_at(time, reference, T_GO) - start) / RAMP_LSB


def inl_lsb(time, ramp):
    """Largest distance of the ramp from its line, from LEVEL_LOW to LEVEL_TOP."""
    slope, t_low = ramp_slope(time, ramp)
    t_top = crossing_time(time, ramp, LEVEL_TOP, after=T_SEARCH)
    inside = (time >= t_low) & (time <= t_top)
    line = LEVEL_LOW + (time[inside] - t_low) * slope
    return float(numpy.max(abs(ramp[inside] - line))) / RAMP_LSB


def reset_figures(folder):
    """Charge that vref_lo gives over the reset after a full-scale ramp (fC, drawn
    from its source), and the copy's error at the end of the first step (mV).
    The reset starts at the ramp's peak, where go falls."""
    wave = read_wrdata(os.path.join(folder, "ramp_reset.txt"), RESET_COLUMNS)
    time, ramp, pin, copy = (wave[name] for name in RESET_COLUMNS)
    after = time > T_SEARCH
    if not numpy.any(after):
        raise MeasureError("reset: no data after the release")
    t_reset = float(time[after][numpy.argmax(ramp[after])])
    if value_at(time, ramp, t_reset) < FULL_SCALE:
        raise MeasureError(f"reset: the ramp peaks at {value_at(time, ramp, t_reset):.3f} V, below full scale")
    t_from, t_to = t_reset - RESET_LEAD, t_reset + RESET_GAP - RESET_LEAD
    check_span(time, t_from, t_to, "reset")
    charge = pin_charge(time, pin, REF_LO, REF_LO_RESISTANCE, 0.0, t_from, t_to)
    t_end = t_reset + PRE_HIGH - RESET_LEAD
    error = average(time, copy - pin, t_end - COPY_AVERAGE, t_end)
    return {"lo_reset_charge_fc": charge * 1e15, "copy_offset_mv": error * 1e3}


def window_slope(time, ramp):
    return (value_at(time, ramp, SLOPE_TO) - value_at(time, ramp, SLOPE_FROM)) / (
        SLOPE_TO - SLOPE_FROM)


def supply_step(nominal, stepped):
    """Moves of slope (%), start (LSB) and full-scale code (counts) between two
    (slope, start_lsb) pairs.

    Full scale sits CODES + start_lsb counts above the ramp's start, so its move
    adds the slope's share of that span to the start's move, both as magnitudes.
    """
    slope_pct = abs(stepped[0] / nominal[0] - 1) * 100
    start_lsb = abs(stepped[1] - nominal[1])
    full_scale_count = (CODES + nominal[1]) * slope_pct / 100 + start_lsb
    return slope_pct, start_lsb, full_scale_count


def run_temperatures(log_text):
    """Temperature of every marked run, from the first "Doing analysis at TEMP"
    line after each "ramp run NAME" echo of the deck."""
    temperatures = {}
    name = None
    for line in log_text.splitlines():
        marker = re.match(r"\s*ramp run (\S+)", line)
        if marker:
            if name is not None:
                raise MeasureError(f"run {name}: no analysis before the next run")
            name = marker.group(1)
            if name in temperatures:
                raise MeasureError(f"run {name} marked twice in the log")
            continue
        analysis = re.match(r"\s*Doing analysis at TEMP\s*=\s*(\S+)", line)
        if analysis and name is not None:
            try:
                temperatures[name] = float(analysis.group(1))
            except ValueError:
                raise MeasureError(f"run {name}: garbled temperature {analysis.group(1)!r}") from None
            name = None
    if name is not None:
        raise MeasureError(f"run {name}: no analysis in the log")
    return temperatures


def read_log(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            return log.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def check_temperatures(folder, corner_temperature):
    """Fail unless the corner's run and each end of the range ran where asked."""
    temperatures = run_temperatures(read_log(folder))
    asked = dict(TEMPERATURE_RUNS, **{"128": corner_temperature})
    for name, temperature in asked.items():
        if name not in temperatures:
            raise MeasureError(f"run {name}: no temperature in the log")
        if abs(temperatures[name] - temperature) > TEMPERATURE_TOLERANCE:
            raise MeasureError(f"run {name} ran at {temperatures[name]:g} C, not {temperature:g} C")


def time_points(log_text, runs):
    """Transient time points of the whole bench, from each run's rusage line."""
    counts = re.findall(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(counts) != runs:
        raise MeasureError(f"{len(counts)} rusage lines in the log, not {runs}")
    try:
        return sum(int(count) for count in counts)
    except ValueError:
        raise MeasureError(f"garbled time points among {counts}") from None


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the corner's temperature is unknown")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def measure(folder, temperature=None):
    figures = {}

    # code 128, settled
    time, ramp, reference, supply = read_run(folder, "128")
    settled = slope_and_start(time, ramp, reference)
    settled_window = window_slope(time, ramp)
    inl = [inl_lsb(time, ramp)]
    figures["slope_share"] = settled[0] / NOMINAL_SLOPE
    figures["start_lsb"] = settled[1]
    figures["iramp_ua"] = -average(time, supply, RUN_FROM, RUN_TO) * 1e6

    # ends of the trim range
    for code, name in [("0", "slope_lo_share"), ("255", "slope_hi_share")]:
        time, ramp, _, _ = read_run(folder, code)
        figures[name] = ramp_slope(time, ramp)[0] / NOMINAL_SLOPE
        inl.append(inl_lsb(time, ramp))
    figures["ramp_inl_lsb"] = max(inl)

    # code 128 after a wake
    time, ramp, _, supply = read_run(folder, "wake")
    figures["wake_err_pct"] = abs(window_slope(time, ramp) / settled_window - 1) * 100
    figures["ipd_ua"] = -average(time, supply, OFF_FROM, OFF_TO) * 1e6
    figures.update(reset_figures(folder))

    # each supply stepped alone
    for supply_name in ["vdda", "vccd"]:
        time, ramp, reference, _ = read_run(folder, supply_name)
        stepped = slope_and_start(time, ramp, reference)
        slope_pct, start_lsb, full_scale_count = supply_step(settled, stepped)
        figures[f"slope_{supply_name}_pct"] = slope_pct
        figures[f"start_{supply_name}_lsb"] = start_lsb
        figures[f"full_scale_{supply_name}_count"] = full_scale_count

    # each end of the temperature range, the larger move
    check_temperatures(folder, corner_temperature() if temperature is None else temperature)
    moves = []
    for name in TEMPERATURE_RUNS:
        time, ramp, reference, _ = read_run(folder, name)
        slope_pct, start_lsb, full_scale_count = supply_step(settled, slope_and_start(time, ramp, reference))
        figures[f"slope_{name}_pct"] = slope_pct
        figures[f"start_{name}_lsb"] = start_lsb
        moves.append(full_scale_count)
    figures["full_scale_temp_count"] = max(moves)
    figures["time_points"] = time_points(read_log(folder), len(RUNS))
    return figures


if __name__ == "__main__":
    sys.exit(post_main("ramp", lambda folder: measure(folder).items()))
