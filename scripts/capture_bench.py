"""Capture bench: block runs, the model's calibration, then the transistors with those codes.

Usage: capture_bench.py [--rails | --rails-at CORNER | --step | --drift]. --rails converts all
ten rails, and so does --rails-at at that corner without a mismatch sample; --step
steps both supplies by 150 mV in power-down, after the codes are loaded, and --drift
captures at the other end of the temperature range, with both references through the
largest source impedance of the datasheet."""

import argparse
import os
import re
import subprocess
import sys

import blocks
from measure import (LSB, MeasureError, analysis_temperatures, average, code_error_lsb,
                     crossing_time, falling_edge, pin_charge, pin_error_lsb, read_events,
                     read_time_points, read_wrdata, ramp_wake_error_pct, settle_time, value_at, worst)
from schedule import CAPTURE_NS, RELEASE_NS
from top_deck import (CAPTURE_INPUTS, CAPTURE_OPTIONS, CLOCK_NS, PLAIN_REFERENCE, ROOT, DeckError,
                      ReferenceSource, bias_current, fill, held_levels, includes, reference_values,
                      run_ngspice, storage_node)

REF_LO, REF_HI = 10, 11
CHECKED = {"err_full_lsb": 0, "err_mid_lsb": 1, "err_ref_lo_lsb": REF_LO}
COMPARED = (0, 1, REF_LO, REF_HI)
STEP_V = 0.15

# largest source impedance of each reference pin, with its decoupling
DRIFT_SOURCE = ReferenceSource(10e3, 100e-12)
TIMEOUT_S = 100 * 60


class BenchError(Exception):
    pass


# model

def run_model(folder, mode, chan_en):
    """The controller and the model in Icarus; returns its printed figures and its events."""
    vvp = os.path.join(folder, "mr_bench.vvp")
    sources_sv = [os.path.join(ROOT, name) for name in
                  ("rtl/mr_ctrl.sv", "model/mr_model.sv", "model/mr_bench.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp] + sources_sv, check=True)
    with open(os.path.join(folder, "inputs.txt"), "w") as handle:
        handle.write("".join(f"{level}\n" for level in CAPTURE_INPUTS))
    events = os.path.join(folder, f"model_{mode}_events.txt")
    result = subprocess.run(
        ["vvp", "-n", vvp, "+params=model_parameters.txt", "+inputs=inputs.txt",
         f"+events={events}", f"+mode={mode}", f"+chan_en={chan_en:03x}"],
        cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, f"model_{mode}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see model_{mode}.log")
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            printed[name.strip()] = float(value)
    for name in ("cal_us", "cal_done", "trim", "offset"):
        if name not in printed:
            raise BenchError(f"model run printed no {name}")
    return printed, read_events(events)


def codes_to_measure(model, events):
    """Trim codes whose slope the model's calibration leans on: each search step whose
    span came within 3 counts of 256, the final step's code, and the committed trim
    with its neighbours."""
    needed = set()
    start = next((e["time_ns"] for e in events if e["kind"] in ("release", "input")), None)
    calibration = [e for e in events if e["kind"] == "raw" and (start is None or e["time_ns"] < start)]
    for low, high in zip(calibration, calibration[1:]):
        if low["chan"] == REF_LO and high["chan"] == REF_HI and low["trim"] == high["trim"]:
            if abs(high["raw"] - low["raw"] - 256) <= 3:
                needed.add(high["trim"])
    if calibration:
        needed.add(calibration[-1]["trim"])
    trim = int(model["trim"])
    needed |= {code for code in (trim - 1, trim, trim + 1) if 0 <= code <= 255}
    return needed


def calibrated_model(folder, mode, chan_en, parameters, figures, reference=PLAIN_REFERENCE):
    """The model's calibration, with full ramps measured at every code it leans on."""
    measured = {}
    figures["slope_tranpoints"] = 0
    for _ in range(4):
        model, events = run_model(folder, mode, chan_en)
        needed = codes_to_measure(model, events)
        if needed <= set(measured):
            return model, events, parameters
        codes = sorted(needed | set(measured))
        fresh, points = blocks.measure_slopes(folder, codes, parameters, TIMEOUT_S, reference)
        measured.update(fresh)
        figures["slope_tranpoints"] += points
        parameters, figures["superposition_err_pct"] = blocks.apply_slopes(parameters, measured)
        blocks.write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    raise BenchError("the model's calibration still moves to unmeasured trim codes")


# transistors

def bit_levels(name, code, width=8):
    return {f"{name}{bit}": "{vddd}" if code >> bit & 1 else "0" for bit in range(width)}


def drift_temperature(corner_temp):
    """The other end of the range: 85 C, or -40 C from a corner at 85 C."""
    return -40.0 if corner_temp >= 85 else 85.0


def capture_deck(folder, trim, offset, chan_en, stop_ns, step, temp=None, reference=PLAIN_REFERENCE):
    """benches/capture.sp: the macro with its controller in d_cosim, codes loaded in power-down."""
    vdda, vccd = "{vdd}", "{vddd}"
    if step:
        # a step towards mid-range, down from the top and typical supplies, up from the bottom
        at = f"{(RELEASE_NS - 500):.1f}n"
        ramp_end = f"{(RELEASE_NS - 400):.1f}n"
        vdda = (f"pwl(0 {{vdd}} {at} {{vdd}} {ramp_end} "
                f"{{vdd + (vdd < 1.7 ? {STEP_V} : -{STEP_V})}})")
        vccd = (f"pwl(0 {{vddd}} {at} {{vddd}} {ramp_end} "
                f"{{vddd + (vddd < 1.7 ? {STEP_V} : -{STEP_V})}})")
    bias = bias_current()
    probes = (["v(xtop.ramp)", "v(xtop.vbuf)", "v(xtop.bus)", "v(vref_lo)", "v(vref_hi)", "v(xtop.wr_a)",
               "i(vdda)"] + re.findall(r"@\S+", bias) + [f"v({storage_node(k)})" for k in range(10)])
    written = (["v(xtop.ramp)", "v(xtop.vbuf)", "v(xtop.bus)", "v(vref_lo)", "v(vref_hi)", "v(xtop.wr_a)",
                "i(vdda)", "ibias"] + [f"v({storage_node(k)})" for k in range(10)])
    values = {"includes": includes(folder), "options": CAPTURE_OPTIONS, "vdda": vdda, "vccd": vccd,
              "held_levels": held_levels().rstrip("\n"),
              "release_ns": f"{RELEASE_NS:.1f}", "release_end_ns": f"{RELEASE_NS + 0.1:.1f}",
              "capture_ns": f"{CAPTURE_NS:.1f}", "capture_rise_ns": f"{CAPTURE_NS + 0.1:.1f}",
              "capture_fall_ns": f"{CAPTURE_NS + 40:.1f}", "capture_end_ns": f"{CAPTURE_NS + 40.1:.1f}",
              "saved": " ".join(probes), "written": " ".join(written), "bias_current": bias,
              "temperature": "" if temp is None else f"option temp={temp:g}", "stop_ns": f"{stop_ns:.1f}",
              **bit_levels("trim_in", trim), **bit_levels("offset_in", offset),
              **{f"chan_en{bit}": "high" if chan_en >> bit & 1 else "low" for bit in range(12)},
              **reference_values(reference)}

    # ngspice lowers the case of sim_args, so the controller is linked into the run folder
    link = os.path.join(folder, "mr_ctrl_cosim.vvp")
    if not os.path.exists(link):
        os.symlink(os.path.join(ROOT, "build", "rtl", "mr_ctrl_cosim.vvp"), link)
    return fill("capture.sp", values, os.path.join(folder, "capture.sp"))


# figures

def first_by_cell(events, kind, after_ns):
    """Each cell's first event of a kind after a time."""
    found = {}
    for event in events:
        if event["kind"] == kind and event["time_ns"] > after_ns:
            found.setdefault(event["chan"], event)
    return found


def conversions(events, chan_en):
    """Each enabled cell's first code and raw count after the release."""
    codes = first_by_cell(events, "code", RELEASE_NS)
    raws = first_by_cell(events, "raw", RELEASE_NS)
    expected = [k for k in range(12) if chan_en >> k & 1]
    missing = [k for k in expected if k not in codes or k not in raws]
    if missing:
        raise MeasureError(f"no code of cell {missing} after the release")
    return codes, raws


def code_figures(codes, chan_en):
    """Conversion errors of the checked inputs and of the rails."""
    figures = {}
    for name, cell in CHECKED.items():
        figures[name] = code_error_lsb(codes[cell]["code"], CAPTURE_INPUTS[cell])
    figures["err_max_lsb"] = worst((figures[name] for name in CHECKED), "errors")
    figures["err_rails_lsb"] = worst((code_error_lsb(codes[k]["code"], CAPTURE_INPUTS[k])
                                      for k in range(10) if chan_en >> k & 1), "rail errors")
    return figures


def pin_figures(time, wr, ref_lo, ref_hi, after):
    """Each reference pin against its source at the sampling edge (wr falling), in LSB,
    and the larger magnitude of the two."""
    sample = falling_edge(time, wr, after)
    low = pin_error_lsb(time, ref_lo, CAPTURE_INPUTS[REF_LO], sample)
    high = pin_error_lsb(time, ref_hi, CAPTURE_INPUTS[REF_HI], sample)
    return {"ref_lo_pin_err_lsb": low, "ref_hi_pin_err_lsb": high,
            "pin_err_lsb": max(abs(low), abs(high))}


def ramp_release(raw):
    """Release of the ramp whose count a raw event reports, in s: the controller
    reports the count at the edge after the decision."""
    return (raw["time_ns"] - (raw["raw"] + 1) * CLOCK_NS) * 1e-9


def capture_figures(folder, events, codes, raws, trim, offset, reference):
    """Figures of the transistor capture beside its codes. Each is measured on its own,
    so that one that cannot be measured leaves the others; returns the figures and the
    reasons of those that failed."""
    data = read_wrdata(os.path.join(folder, "capture.txt"),
                       ["time", "v(xtop.ramp)", "v(xtop.vbuf)", "v(xtop.bus)", "v(vref_lo)",
                        "v(vref_hi)", "v(xtop.wr_a)", "i(vdda)", "ibias"]
                       + [f"v({storage_node(k)})" for k in range(10)])
    time = data["time"]
    release = RELEASE_NS * 1e-9
    ramp = data["v(xtop.ramp)"]
    figures, failed = {}, {}

    def sample_ns():
        samples = [e["time_ns"] for e in events if e["kind"] == "wr_fall" and e["time_ns"] > RELEASE_NS]
        if not samples:
            raise MeasureError("no sample after the release")
        return samples[0]

    def held_cells():
        # every rail holds its own input just after the sample
        t_held = sample_ns() * 1e-9 + 100e-9
        held = [value_at(time, data[f"v({storage_node(k)})"], t_held) for k in range(10)]
        return {"cells_sampled": sum(1 for k in range(10) if abs(held[k] - CAPTURE_INPUTS[k]) <= 6 * LSB),
                "pedestal_mv": (held[1] - CAPTURE_INPUTS[1]) * 1e3}

    def pins():
        return pin_figures(time, data["v(xtop.wr_a)"], data["v(vref_lo)"], data["v(vref_hi)"], release)

    def charge():
        # charge that each reference pin takes per conversion, from the sample to the last reset
        t_last = max(e["time_ns"] for e in codes.values()) * 1e-9 + 200e-9
        found = {}
        for name, cell in (("ref_lo", REF_LO), ("ref_hi", REF_HI)):
            taken = pin_charge(time, data[f"v(v{name})"], CAPTURE_INPUTS[cell], reference.resistance,
                               reference.decoupling, sample_ns() * 1e-9, t_last)
            found[f"{name}_charge_pc"] = taken / len(codes) * 1e12
        return found

    def bias():
        # within 5% of its final value
        return {"bias_up_us": settle_time(time, data["ibias"], release, release + 3e-6,
                                          release + 4e-6, 0.05) * 1e6}

    def supply():
        # analog supply current while converting
        return {"iavdd_ua": -average(time, data["i(vdda)"], release + 1.5e-6, release + 12e-6) * 1e6}

    def ramp_wake():
        # The first ramp after the wake against the last ramp, both at the loaded trim.
        # Levels are taken from the first ramp's release, because the ramp rests on
        # the local copy of vref_lo through the wake and may pass 0.25 V there.
        t_first = ramp_release(min(raws.values(), key=lambda event: event["time_ns"])) - 1e-9
        return {"ramp_wake_err_pct": ramp_wake_error_pct(
            crossing_time(time, ramp, 0.25, after=t_first), crossing_time(time, ramp, 0.60, after=t_first),
            crossing_time(time, ramp, 0.25, last=True), crossing_time(time, ramp, 0.60, last=True))}

    def buffer_offset():
        # on ref_lo's read, at the end of its settling, where the block run takes it
        t_settled = ramp_release(raws[REF_LO]) - 1e-9
        return {"buffer_offset_lo_uv": (value_at(time, data["v(xtop.vbuf)"], t_settled)
                                        - value_at(time, data["v(xtop.bus)"], t_settled)) * 1e6}

    figures["trim_held"] = int(all(e["trim"] == trim and e["offset"] == offset for e in codes.values()))
    figures["first_code_us"] = min(e["time_ns"] for e in codes.values()) / 1e3 - RELEASE_NS / 1e3
    for measure in (pins, held_cells, charge, bias, supply, ramp_wake, buffer_offset):
        try:
            figures.update(measure())
        except MeasureError as error:
            failed[measure.__name__] = str(error)
    return figures, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rails", action="store_true")
    parser.add_argument("--rails-at")
    parser.add_argument("--step", action="store_true")
    parser.add_argument("--drift", action="store_true")
    options = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("capture: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    rails = options.rails or (options.rails_at is not None
                              and os.environ.get("SIGNOFF_CORNER") == options.rails_at
                              and not os.environ.get("SIGNOFF_SEED"))
    chan_en = 0xfff if rails else 0xc03
    # the last code arrives 16.6 us after the release, 42.6 us with all rails
    stop_ns = RELEASE_NS + (45e3 if rails else 18e3)

    temp = None
    reference = PLAIN_REFERENCE
    if options.drift:
        reference = DRIFT_SOURCE
        if "SIGNOFF_TEMP" not in os.environ:
            print("capture: SIGNOFF_TEMP is not set", file=sys.stderr)
            return 1
        temp = drift_temperature(float(os.environ["SIGNOFF_TEMP"]))
        # a sweep outside CI sets the capture's temperature itself
        if os.environ.get("SIGNOFF_CAPTURE_TEMP"):
            temp = float(os.environ["SIGNOFF_CAPTURE_TEMP"])

    try:
        parameters, block_figures = blocks.run(folder, TIMEOUT_S, reference)
        model, model_events, parameters = calibrated_model(folder, "cal", chan_en, parameters,
                                                           block_figures, reference)
        if not model["cal_done"]:
            raise BenchError("the model's calibration failed (cal_fail)")
        trim, offset = int(model["trim"]), int(model["offset"])

        deck = capture_deck(folder, trim, offset, chan_en, stop_ns, options.step, temp, reference)
        run_ngspice(deck, os.path.join(folder, "capture.log"), TIMEOUT_S)
        ran_at = analysis_temperatures(os.path.join(folder, "capture.log"))[-1]
        if temp is not None and abs(ran_at - temp) > 1e-6:
            raise BenchError(f"the capture ran at {ran_at:g} C, not at {temp:g} C")
        events = read_events(os.path.join(folder, "cosim_events.txt"))
        codes, raws = conversions(events, chan_en)
        figures = code_figures(codes, chan_en)
        figures["capture_temp_c"] = ran_at

        # the model's capture beside the transistors'
        release_model = next(e["time_ns"] for e in model_events if e["kind"] == "release")
        model_codes = first_by_cell(model_events, "code", release_model)
        model_raws = first_by_cell(model_events, "raw", release_model)
        figures["model_agree_lsb"] = worst((abs(model_codes[k]["code"] - codes[k]["code"])
                                            for k in COMPARED), "model codes")
        figures["model_raw_diff_count"] = worst((abs(model_raws[k]["raw"] - raws[k]["raw"])
                                                 for k in (REF_LO, REF_HI)), "model raw counts")
        figures["tranpoints"] = read_time_points(os.path.join(folder, "capture.log"))
    except (BenchError, DeckError, MeasureError, subprocess.SubprocessError, StopIteration,
            KeyError) as error:
        print(f"capture: {error!r}", file=sys.stderr)
        return 1

    # codes first, so that they stand whatever a later measurement does
    for name, value in parameters:
        if not name.startswith("ramp_slope_"):
            print(f"model_{name} = {value:.6g}")
    print(f"model_ramp_slope_{trim} = {dict(parameters)[f'ramp_slope_{trim}']:.6g}")
    for name, value in block_figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_cal_us = {model['cal_us']:.6g}")
    print(f"trim = {trim}")
    print(f"offset = {offset}")
    for k in sorted(codes):
        print(f"code_{k} = {codes[k]['code']}")
    for k in sorted(raws):
        print(f"raw_{k} = {raws[k]['raw']}")
    for k in COMPARED:
        print(f"model_code_{k} = {model_codes[k]['code']}")
        print(f"model_raw_{k} = {model_raws[k]['raw']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # A figure that cannot be measured is left out, so that its row fails, and the
    # codes and the other figures still stand.
    try:
        measured, failed = capture_figures(folder, events, codes, raws, trim, offset, reference)
    except MeasureError as error:
        print(f"capture: no capture figures: {error}", file=sys.stderr)
        return 0
    if not options.drift and "buffer_offset_lo_uv" in measured:
        measured["draw_match_uv"] = abs(measured["buffer_offset_lo_uv"]
                                        - block_figures["buffer_offset_lo_uv"])
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    for name, reason in failed.items():
        print(f"capture: {name} not measured: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
