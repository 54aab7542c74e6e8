"""Block runs of mr_top in open loop, and the model parameters they give."""

import math
import os
import sys

import numpy

from measure import MeasureError, crossing_time, polyfit, read_time_points, read_wrdata
from schedule import Schedule, T_TRACK, convert, wake
from top_deck import (CAPTURE_INPUTS, CLOCK_NS, OPTIONS, PLAIN_REFERENCE, DeckError, edge_ns, fill, includes,
                      reference_values, run_ngspice, storage_node)

CELLS = 12
REF_LO = 10
REF_HI = 11
BASE_TRIM = 0x80
CENTRE = 0.5
BUFFER_CENTRE = 0.45

# the superposition set: the base code, bit 7 cleared, and each lower bit set
SHORT_TRIMS = [BASE_TRIM, 0x00] + [BASE_TRIM | (1 << bit) for bit in range(7)]
FULL_COUNTS = 340
SHORT_COUNTS = 60

# Calibration accepts offset codes of 4 to 32 at any trim from 1 to 254, and the
# slope at trims 0 and 255 is 0.64 and 1.36 of the base code's (block runs at every
# corner), so ref_lo's decision on a short ramp lies within the accepted offsets
# scaled by those slopes. The locating ramp runs that far at the base code.
ACCEPTED_OFFSETS = (4, 32)
TRIM_RANGE = (0.64, 1.36)
SPAN_MARGIN = 2

# Every clocked count costs the latch's regeneration, so each short ramp is clocked
# only around its expected decision: the located count scaled by the nominal slope
# ratio, widened by the ratio's error and a few counts.
RATIO_ERROR = 0.1
WINDOW_MARGIN = 3

# counts read around the preamp's zero crossing, before and after it
READ_BEFORE = 2
READ_AFTER = 3

# fits skip the release's switching and kick
FIT_FROM_S = 30e-9
FIT_TOP_V = 0.72

NOMINAL_SLOPE = 97.3e3


def block_schedule(windows):
    """Wake and sample as a capture does, then the conversions that the model needs.
    windows gives the clocked counts of each short code's ramp."""
    schedule = Schedule()
    cycle = wake(schedule) + 1

    # first ramp after the wake, then settled ones, all at the base code; in[1]'s
    # shows how the comparator's input loads the ramp at a lower level
    _, cycle = convert(schedule, cycle, 0, FULL_COUNTS, trim=BASE_TRIM)
    _, cycle = convert(schedule, cycle, REF_HI, FULL_COUNTS)
    _, cycle = convert(schedule, cycle, 1, FULL_COUNTS)

    # ref_lo on short ramps at each code of the set, each after a track's time at its
    # code. The latch is clocked through ref_lo's crossing, and each release is moved
    # by another part of a clock period, so the decisions show where in its cycle the
    # latch samples.
    counts = short_counts(windows)
    for number, code in enumerate(SHORT_TRIMS):
        schedule.set_trim(cycle, code)
        shift = CLOCK_NS * number / len(SHORT_TRIMS)
        _, cycle = convert(schedule, cycle + T_TRACK, REF_LO, counts, shift_ns=shift,
                           clocked=windows[code])

    # every other cell read once, for the transfer of cell, bus and buffer
    for cell in range(2, 10):
        _, cycle = convert(schedule, cycle, cell, 0)
    return schedule, edge_ns(cycle + 2)


def nominal_share(code):
    """Slope at a trim code over the base code's, for a DAC straight over TRIM_RANGE."""
    low, high = TRIM_RANGE
    return (low + (high - low) * code / 255) / (low + (high - low) * BASE_TRIM / 255)


def clocked_span(codes=SHORT_TRIMS, offsets=ACCEPTED_OFFSETS, margin=SPAN_MARGIN):
    """Counts of a ramp at the codes given that hold ref_lo's decision for every
    accepted offset code at any trim that calibration may commit."""
    earliest = min(offsets[0] * nominal_share(1) / nominal_share(code) for code in codes)
    latest = max(offsets[1] * nominal_share(254) / nominal_share(code) for code in codes)
    return range(max(1, math.floor(earliest) - margin), math.ceil(latest) + margin + 1)


def locate_counts():
    """Length of the locating ramp at the base code."""
    return clocked_span([BASE_TRIM])[-1] + 4


def locate_schedule():
    """Wake and sample, then one unclocked ramp on ref_lo at the base code."""
    schedule = Schedule()
    cycle = wake(schedule) + 1
    convert(schedule, cycle, REF_LO, locate_counts(), trim=BASE_TRIM)
    return schedule, edge_ns(schedule.marks[-1]["end"] + 2)


def located_count(t_zero, release):
    """Counts from the locating ramp's release to ref_lo's preamp zero crossing."""
    if t_zero is None or not math.isfinite(t_zero):
        raise MeasureError("locating ramp: no preamp zero crossing")
    count = (t_zero - release) / (CLOCK_NS * 1e-9)
    if not 0 < count < locate_counts():
        raise MeasureError(f"locating ramp: preamp crossing {count:.2f} counts after the release, "
                           f"outside its {locate_counts()} counts")
    return count


def clocked_windows(count, codes=SHORT_TRIMS, ratio_error=RATIO_ERROR, margin=WINDOW_MARGIN):
    """Clocked counts of each short code's ramp, from ref_lo's crossing count at the
    base code. Every window is as long as the widest, so that the ramps whose slopes
    are compared see the same number of latch decisions."""
    if not count > 0:
        raise MeasureError(f"clocked windows: located count {count:g} is not positive")
    bounds = {}
    for code in codes:
        expected = count * nominal_share(BASE_TRIM) / nominal_share(code)
        bounds[code] = (max(1, math.floor(expected * (1 - ratio_error)) - margin),
                        math.ceil(expected * (1 + ratio_error)) + margin)
    width = max(last - first + 1 for first, last in bounds.values())
    return {code: range(first, first + width) for code, (first, _) in bounds.items()}


def short_counts(windows):
    """Length of the short ramps, which run past their clocked counts."""
    return max(SHORT_COUNTS, max(window[-1] for window in windows.values()) + 4)


def read_window(t_zero, release, clocked):
    """Counts of a clocked ramp whose latch decisions are read, placed around the
    preamp's zero crossing t_zero of the ramp released at the edge release (both in s).

    The counts just before and after the crossing must lie in the clocked span, or the
    decision is out of the latch's reach."""
    if t_zero is None or not math.isfinite(t_zero):
        raise MeasureError(f"clocked ramp at {release:g} s: no preamp zero crossing")
    count = math.floor((t_zero - release) / (CLOCK_NS * 1e-9))
    if count - 1 < clocked[0] or count + 1 > clocked[-1]:
        raise MeasureError(f"clocked ramp at {release:g} s: preamp crossing in count {count}, "
                           f"outside the clocked span {clocked[0]} to {clocked[-1]}")
    return range(max(count - READ_BEFORE, clocked[0]), min(count + READ_AFTER, clocked[-1]) + 1)


def window_margin(t_zero, release, clocked):
    """Clocked counts between the preamp's zero crossing and the nearer end of its window."""
    read_window(t_zero, release, clocked)
    crossing = math.floor((t_zero - release) / (CLOCK_NS * 1e-9))
    return min(crossing - clocked[0], clocked[-1] - crossing)


def decision_bound(t_zero, release, clocked, decided):
    """Delays of the latch's sampling after its edge that one clocked ramp allows, as
    (low, high) in s, or None where it decided at the first count read or at none.
    decided(count) tells whether cmp had flipped after the edge of that count."""
    counts = read_window(t_zero, release, clocked)
    seen = [bool(decided(count)) for count in counts]
    if seen[0] or True not in seen:
        return None
    edge = release + counts[seen.index(True)] * CLOCK_NS * 1e-9
    return t_zero - edge, t_zero - edge + CLOCK_NS * 1e-9


def slope_schedule(codes):
    """Wake, then a full ramp at each code, each after a track's time at its code.

    The first ramp after the wake is repeated, so that every measured ramp is settled,
    and ref_hi is sampled again before each, since a read leaves it at the bus level."""
    schedule = Schedule()
    cycle = wake(schedule) + 1
    for code in [codes[0]] + list(codes):
        schedule.set_trim(cycle, code)
        schedule.set(cycle, "wr", 1)
        schedule.set(cycle + T_TRACK, "wr", 0)
        _, cycle = convert(schedule, cycle + T_TRACK + 1, REF_HI, FULL_COUNTS)
    return schedule, edge_ns(cycle + 2)


def probes():
    names = ["v(xtop.ramp)", "v(xtop.vbuf)", "v(xtop.bus)", "v(xtop.xcomp.da)", "v(xtop.xcomp.db)",
             "v(cmp)"]
    return names + [f"v({storage_node(k)})" for k in range(CELLS)]


def write_deck(folder, schedule, stop_ns, name="blocks", reference=PLAIN_REFERENCE):
    signals = " ".join(probes())
    values = {"includes": includes(folder), "options": OPTIONS, "clock": schedule.clock(),
              "schedule": schedule.sources().rstrip("\n"), "probes": signals, "stop_ns": f"{stop_ns:.3f}",
              "name": name, **reference_values(reference)}
    return fill("blocks.sp", values, os.path.join(folder, f"{name}.sp"))


# fits

TAU_GRID_S = numpy.geomspace(20e-9, 3e-6, 120)


def ramp_shape(t, slope, lag, tau, bend):
    """Rise of the ramp from its start, t seconds after the release.

    The current settles after the release, so the ramp lags a straight line by lag
    with time constant tau, and it bends with its level."""
    return slope * (t - lag * (1 - numpy.exp(-t / tau))) - 0.5 * bend * slope * slope * t * t


def fit_ramp(time, level):
    """start, slope, lag, tau and bend of a whole ramp, least squares over a grid of tau."""
    time = numpy.asarray(time, dtype=float)
    level = numpy.asarray(level, dtype=float)
    best = None
    for tau in TAU_GRID_S:
        basis = numpy.column_stack([numpy.ones_like(time), time, 1 - numpy.exp(-time / tau),
                                    time * time])
        coefficients, *_ = numpy.linalg.lstsq(basis, level, rcond=None)
        error = float(numpy.sum((basis @ coefficients - level) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (c0, c1, c2, c3) = best
    if c1 <= 0:
        raise MeasureError(f"ramp fit: slope {c1:g} is not positive")
    return c0, c1, -c2 / c1, tau, -2 * c3 / (c1 * c1)


def fit_ramp_scale(time, level, lag, tau, bend):
    """start and slope of a ramp whose shape is known."""
    time = numpy.asarray(time, dtype=float)
    slope = None
    for _ in range(8):
        bent = 0 if slope is None else 0.5 * bend * slope * slope * time * time
        basis = numpy.column_stack([numpy.ones_like(time), time - lag * (1 - numpy.exp(-time / tau))])
        (c0, c1), *_ = numpy.linalg.lstsq(basis, numpy.asarray(level) + bent, rcond=None)
        if c1 <= 0:
            raise MeasureError(f"ramp fit: slope {c1:g} is not positive")
        if slope is not None and abs(c1 - slope) < 1e-10 * c1:
            break
        slope = c1
    return c0, c1


def ramp_time(start, slope, lag, tau, bend, level):
    """Time at which the modelled ramp reaches level, by bisection."""
    low, high = 0.0, 20e-6
    if start + ramp_shape(high, slope, lag, tau, bend) < level:
        raise MeasureError(f"ramp never reaches {level:g} V")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if start + ramp_shape(middle, slope, lag, tau, bend) < level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def superposed_slopes(base_slope, ratio):
    """Slope at every trim code from the base code's and the ratios of the short set."""
    slopes = []
    for code in range(256):
        share = 1.0
        for bit in range(7):
            if code & (1 << bit):
                share += ratio[BASE_TRIM | (1 << bit)] - 1
        if not code & BASE_TRIM:
            share -= 1 - ratio[0x00]
        slopes.append(base_slope * share)
    return slopes


def step_spread(slopes):
    """Smallest and largest step between adjacent trim codes, over the mean step."""
    steps = numpy.diff(numpy.asarray(slopes, dtype=float))
    if len(steps) < 2:
        raise MeasureError("trim steps: fewer than three codes")
    mean = (slopes[-1] - slopes[0]) / len(steps)
    if mean <= 0:
        raise MeasureError("trim steps: the slope does not rise over the range")
    return float(steps.min() / mean), float(steps.max() / mean)


def latch_aperture(bounds, step=0.05e-9):
    """The latch's sampling delay after its edge that agrees with the most decisions,
    each given as the interval that it allows; the middle of the best run of delays,
    its width and the number of decisions that it misses."""
    if not bounds:
        raise MeasureError("latch: no clocked decision")
    grid = numpy.arange(-CLOCK_NS * 1e-9, 2 * CLOCK_NS * 1e-9, step)
    misses = numpy.array([sum(1 for low, high in bounds if not low <= delay < high)
                          for delay in grid])
    best = misses.min()
    chosen = numpy.flatnonzero(misses == best)
    # the longest run of consecutive best delays
    runs = numpy.split(chosen, numpy.flatnonzero(numpy.diff(chosen) > 1) + 1)
    run = max(runs, key=len)
    return float(grid[run].mean()), float(grid[run[-1]] - grid[run[0]] + step), int(best)


def buffer_out(offsets, bus):
    d = bus - BUFFER_CENTRE
    return bus + offsets[0] + offsets[1] * d + offsets[2] * d * d + offsets[3] * d ** 3


def buffer_gain(offsets, bus):
    d = bus - BUFFER_CENTRE
    return 1 + offsets[1] + 2 * offsets[2] * d + 3 * offsets[3] * d * d


# parameters

def extract(folder, schedule, inputs=CAPTURE_INPUTS):
    """Model parameters and the figures of the block run, from blocks.txt."""
    names = ["time"] + probes()
    data = read_wrdata(os.path.join(folder, "blocks.txt"), names)
    time = data["time"]
    ramp, vbuf, bus = data["v(xtop.ramp)"], data["v(xtop.vbuf)"], data["v(xtop.bus)"]
    preamp = data["v(xtop.xcomp.da)"] - data["v(xtop.xcomp.db)"]
    cmp = data["v(cmp)"]
    store = [data[f"v({storage_node(k)})"] for k in range(CELLS)]

    def at(values, t):
        return float(numpy.interp(t, time, values))

    marks = schedule.marks
    sample_ns = edge_ns(marks[0]["read"] - 5 - 1)
    first = {}
    for mark in marks:
        first.setdefault(mark["cell"], mark)
    if sorted(first) != list(range(CELLS)):
        raise MeasureError("block run: not every cell was read")

    # held levels, droop and read levels
    t_held = (sample_ns + 100) * 1e-9
    held = [at(store[k], t_held) for k in range(CELLS)]
    droop, held_read, bus_read, vbuf_read = [], [], [], []
    for k in range(CELLS):
        t_read = edge_ns(first[k]["read"]) * 1e-9 - 1e-9
        t_settled = edge_ns(first[k]["release"]) * 1e-9 - 1e-9
        before = at(store[k], t_read)
        droop.append((held[k] - before) / (t_read - t_held))
        held_read.append(before)
        bus_read.append(at(bus, t_settled))
        vbuf_read.append(at(vbuf, t_settled))

    held_fit = polyfit([v - CENTRE for v in inputs], held, 3)
    bus_fit = polyfit([h - CENTRE for h in held_read], bus_read, 1)
    offsets = polyfit([b - BUFFER_CENTRE for b in bus_read],
                      [v - b for v, b in zip(vbuf_read, bus_read)], 3)

    # each cell's own offset, so that the chain gives its read level
    cell_offset = []
    for k in range(CELLS):
        s = inputs[k] - CENTRE
        modelled_held = sum(c * s ** n for n, c in enumerate(held_fit))
        modelled_bus = bus_fit[0] + bus_fit[1] * (held_read[k] - held[k] + modelled_held - CENTRE)
        error = vbuf_read[k] - buffer_out(offsets, modelled_bus)
        cell_offset.append(error / (bus_fit[1] * buffer_gain(offsets, modelled_bus)))

    # ramps: release at the clock edge, fits from the end of the kick
    ramps = []
    for mark in marks:
        if not mark["counts"]:
            continue
        t0 = (edge_ns(mark["release"]) + mark["shift_ns"]) * 1e-9
        t1 = edge_ns(mark["end"]) * 1e-9
        inside = (time >= t0 + FIT_FROM_S) & (time <= t1 - 5e-9)
        inside &= ramp <= FIT_TOP_V
        if inside.sum() < 20:
            raise MeasureError(f"block run: {inside.sum()} points on the ramp at {t0:g} s")
        ramps.append(dict(mark, t0=t0, t1=t1, t=time[inside] - t0, v=ramp[inside]))

    settled = ramps[1]
    start, base_slope, lag, tau, bend = fit_ramp(settled["t"], settled["v"])
    wake_start, wake_slope = fit_ramp_scale(ramps[0]["t"], ramps[0]["v"], lag, tau, bend)
    for entry in ramps:
        entry["start"], entry["slope"] = fit_ramp_scale(entry["t"], entry["v"], lag, tau, bend)
        modelled = entry["start"] + ramp_shape(entry["t"], entry["slope"], lag, tau, bend)
        entry["residual"] = float(numpy.max(abs(entry["v"] - modelled)))

    # the comparator's load on the ramp, from in[1]'s ramp against ref_hi's, over the
    # part before in[1]'s decision
    lower = ramps[2]
    t_end = crossing_time(lower["t"], lower["v"], vbuf_read[1]) - 300e-9
    common = lambda entry: (entry["t"] >= 300e-9) & (entry["t"] <= t_end)
    slope_hi = polyfit(settled["t"][common(settled)], settled["v"][common(settled)], 1)[1]
    slope_lower = polyfit(lower["t"][common(lower)], lower["v"][common(lower)], 1)[1]
    load_level = vbuf_read[REF_HI]
    ramp_load = (slope_lower / slope_hi - 1) / (load_level - vbuf_read[1])

    short = {entry["trim"]: entry["slope"] for entry in ramps[3:]}
    if sorted(short) != sorted(SHORT_TRIMS):
        raise MeasureError("block run: the short ramps miss a code of the set")
    ratio = {code: short[code] / short[BASE_TRIM] for code in SHORT_TRIMS}
    slopes = superposed_slopes(base_slope, ratio)

    # comparator: preamp zero crossing against the ramp's crossing of the buffer output
    delays, inverse_slopes = [], []
    for entry in ramps:
        t_zero = crossing_time(time, preamp, 0.0, rising=False, after=entry["t0"] + 20e-9)
        if t_zero > entry["t1"]:
            raise MeasureError(f"block run: no decision in the ramp at {entry['t0']:g} s")
        level = at(vbuf, t_zero)
        t_cross = crossing_time(time, ramp, level, after=entry["t0"] + 20e-9)
        step = 1e-9
        local = (ramp_shape(t_cross - entry["t0"] + step, entry["slope"], lag, tau, bend)
                 - ramp_shape(t_cross - entry["t0"], entry["slope"], lag, tau, bend)) / step
        entry.update(t_zero=t_zero, level=level, local_slope=local)
        delays.append(t_zero - t_cross)
        inverse_slopes.append(1 / local)
    preamp_delay, comp_offset = polyfit(inverse_slopes, delays, 1)

    # The latch samples after its clock edge, since it keeps integrating the preamp
    # while it regenerates. Each clocked ramp bounds that aperture by the edge at which
    # it decided and the edge before.
    threshold = 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    bounds, margins = [], []
    for entry in ramps:
        if not entry["clocked"]:
            continue
        release = edge_ns(entry["release"]) * 1e-9
        margins.append(window_margin(entry["t_zero"], release, entry["clocked"]))
        bound = decision_bound(entry["t_zero"], release, entry["clocked"],
                               lambda count: at(cmp, release + count * CLOCK_NS * 1e-9 + 15e-9) > threshold)
        if bound is not None:
            bounds.append(bound)
    if len(bounds) < 5:
        raise MeasureError(f"block run: only {len(bounds)} clocked ramps decided in their window")
    aperture, window, misses = latch_aperture(bounds)
    comp_delay = preamp_delay - aperture

    # a read leaves the bus level on the cell, less the read switch's charge
    kicks = []
    for mark in marks:
        if mark["cell"] == REF_LO:
            t_end = edge_ns(mark["end"]) * 1e-9
            kicks.append(at(store[REF_LO], t_end + 100e-9) - at(bus, t_end - 1e-9))
    read_kick = sum(kicks) / len(kicks)

    # buffer drift over a long read, from the settled ramp's read of ref_hi
    t_settled = settled["t0"] - 1e-9
    read_drift = (settled["level"] - at(vbuf, t_settled)) / (settled["t_zero"] - t_settled)

    parameters = [("held_a0", held_fit[0]), ("held_a1", held_fit[1]), ("held_a2", held_fit[2]),
                  ("held_a3", held_fit[3])]
    parameters += [(f"cell_offset_{k}", cell_offset[k]) for k in range(CELLS)]
    parameters += [(f"droop_{k}", droop[k]) for k in range(CELLS)]
    parameters += [("bus_a0", bus_fit[0]), ("bus_a1", bus_fit[1])]
    parameters += [(f"buf_o{n}", offsets[n]) for n in range(4)]
    parameters += [("read_drift", read_drift), ("read_kick", read_kick), ("ramp_start", start), ("ramp_lag", lag),
                   ("ramp_tau", tau), ("ramp_bend", bend), ("ramp_load", ramp_load),
                   ("ramp_load_level", load_level)]
    parameters += [(f"ramp_slope_{code}", slopes[code]) for code in range(256)]
    parameters += [("wake_start", wake_start), ("wake_ratio", wake_slope / base_slope),
                   ("comp_delay", comp_delay), ("comp_offset", comp_offset)]

    # how well the model's crossing equation places each block-run decision
    crossing_errors = []
    for entry in ramps:
        entry_start = wake_start if entry is ramps[0] else start
        entry_slope = wake_slope if entry is ramps[0] else slopes[entry["trim"]]
        entry_slope *= 1 + ramp_load * (load_level - at(vbuf, entry["t0"]))
        modelled = entry["t0"] + preamp_delay + ramp_time(entry_start, entry_slope, lag, tau, bend,
                                                          entry["level"] + comp_offset)
        crossing_errors.append((modelled - entry["t_zero"]) / 20e-9)

    step_min, step_max = step_spread(slopes)
    figures = {
        "pedestal_block_mv": (held[1] - inputs[1]) * 1e3,
        "slope_untrimmed_share": 0.3 / NOMINAL_SLOPE / (
            crossing_time(settled["t"], settled["v"], 0.6) - crossing_time(settled["t"], settled["v"], 0.3)),
        "ramp_fit_residual_mv": max(entry["residual"] for entry in ramps) * 1e3,
        "crossing_err_count": max(abs(e) for e in crossing_errors[:3]),
        "ramp_load_pct_per_v": ramp_load * 100,
        "preamp_delay_ns": preamp_delay * 1e9,
        "latch_aperture_ns": aperture * 1e9,
        "latch_window_ns": window * 1e9,
        "latch_misses": misses,
        "buffer_offset_lo_uv": (vbuf_read[REF_LO] - bus_read[REF_LO]) * 1e6,
        "clocked_margin_count": min(margins),
        "trim_reversals": sum(1 for code in range(255) if slopes[code + 1] <= slopes[code]),
        "trim_step_min": step_min,
        "trim_step_max": step_max,
        "trim_range_low": slopes[0] / base_slope,
        "trim_range_high": slopes[255] / base_slope,
        "block_tranpoints": read_time_points(os.path.join(folder, "blocks.log")),
    }
    return parameters, figures


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters:
            if not numpy.isfinite(value):
                raise MeasureError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.12e}\n")


def locate(folder, timeout_s, reference=PLAIN_REFERENCE):
    """ref_lo's decision count at the base code, from an unclocked ramp after the wake."""
    schedule, stop_ns = locate_schedule()
    deck = write_deck(folder, schedule, stop_ns, name="locate", reference=reference)
    run_ngspice(deck, os.path.join(folder, "locate.log"), timeout_s)
    data = read_wrdata(os.path.join(folder, "locate.txt"), ["time"] + probes())
    preamp = data["v(xtop.xcomp.da)"] - data["v(xtop.xcomp.db)"]
    release = edge_ns(schedule.marks[-1]["release"]) * 1e-9
    try:
        t_zero = crossing_time(data["time"], preamp, 0.0, rising=False, after=release + 20e-9)
    except MeasureError:
        t_zero = None
    count = located_count(t_zero, release)
    return count, read_time_points(os.path.join(folder, "locate.log"))


def run(folder, timeout_s, reference=PLAIN_REFERENCE):
    """Locating ramp, block run, fits and parameter file; returns the parameters and figures."""
    count, locate_points = locate(folder, timeout_s, reference)
    schedule, stop_ns = block_schedule(clocked_windows(count))
    deck = write_deck(folder, schedule, stop_ns, reference=reference)
    run_ngspice(deck, os.path.join(folder, "blocks.log"), timeout_s)
    parameters, figures = extract(folder, schedule)
    figures["located_count"] = count
    figures["locate_tranpoints"] = locate_points
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    return parameters, figures


def measure_slopes(folder, codes, parameters, timeout_s, reference=PLAIN_REFERENCE):
    """Slopes of full ramps at the codes given, with the ramp shape of the block run."""
    values = dict(parameters)
    schedule, stop_ns = slope_schedule(codes)
    deck = write_deck(folder, schedule, stop_ns, name="slopes", reference=reference)
    run_ngspice(deck, os.path.join(folder, "slopes.log"), timeout_s)
    data = read_wrdata(os.path.join(folder, "slopes.txt"), ["time", "v(xtop.ramp)"])
    time, ramp = data["time"], data["v(xtop.ramp)"]
    measured = {}
    for mark in schedule.marks[1:]:
        t0 = edge_ns(mark["release"]) * 1e-9
        t1 = edge_ns(mark["end"]) * 1e-9
        inside = (time >= t0 + FIT_FROM_S) & (time <= t1 - 5e-9) & (ramp <= FIT_TOP_V)
        if inside.sum() < 20:
            raise MeasureError(f"slope run: {inside.sum()} points on the ramp at {t0:g} s")
        _, measured[mark["trim"]] = fit_ramp_scale(time[inside] - t0, ramp[inside],
                                                   values["ramp_lag"], values["ramp_tau"],
                                                   values["ramp_bend"])
    return measured, read_time_points(os.path.join(folder, "slopes.log"))


def apply_slopes(parameters, measured):
    """Measured slopes in place of the superposed ones; every other code is scaled by
    the error of superposition at the nearest measured code."""
    values = dict(parameters)
    superposed = [values[f"ramp_slope_{code}"] for code in range(256)]
    share = {code: slope / superposed[code] for code, slope in measured.items()}
    updated = []
    for name, value in parameters:
        if name.startswith("ramp_slope_"):
            code = int(name[len("ramp_slope_"):])
            nearest = min(share, key=lambda known: (abs(known - code), known))
            value = measured.get(code, superposed[code] * share[nearest])
        updated.append((name, value))
    error = max(abs(ratio - 1) for ratio in share.values()) * 100
    return updated, error


if __name__ == "__main__":
    work = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        found, results = run(work, 3600)
    except (DeckError, MeasureError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found:
        if not name.startswith("ramp_slope_"):
            print(f"model_{name} = {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
