"""Cal bench: block runs, the model's calibration, and a sweep of in[1] over the range."""

import os
import subprocess
import sys

import blocks
from capture_bench import BenchError, TIMEOUT_S, calibrated_model
from measure import MeasureError, code_transitions, inl_lsb
from top_deck import DeckError


def sweep(events):
    """Input level and code of each conversion of the sweep, in order."""
    levels, codes = [], []
    level = None
    for event in events:
        if event["kind"] == "input":
            level = event["nanovolts"] * 1e-9
        elif event["kind"] == "code":
            if level is None:
                raise MeasureError("sweep: a code before the first input level")
            levels.append(level)
            codes.append(event["code"])
            level = None
    if not codes:
        raise MeasureError("sweep: no codes")
    return levels, codes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cal: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        parameters, block_figures = blocks.run(folder, TIMEOUT_S)
    except (DeckError, MeasureError, OSError) as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    figures = {name: block_figures[name] for name in
               ("trim_reversals", "trim_step_min", "trim_step_max", "trim_range_low",
                "trim_range_high", "block_tranpoints", "locate_tranpoints")}

    # A calibration or sweep that fails leaves its figures unprinted, so that their
    # rows fail, while the block runs' own figures still stand.
    try:
        model, events, _ = calibrated_model(folder, "sweep", 0x002, parameters, block_figures)
        figures["slope_tranpoints"] = block_figures["slope_tranpoints"]
        figures["superposition_err_pct"] = block_figures.get("superposition_err_pct", 0.0)
        if not model["cal_done"]:
            raise BenchError("the model's calibration failed (cal_fail)")
        figures["cal_us"] = model["cal_us"]
        figures["trim"] = model["trim"]
        figures["offset"] = model["offset"]
        levels, codes = sweep(events)
        with open(os.path.join(folder, "sweep.txt"), "w") as handle:
            handle.write("input_v code\n")
            handle.writelines(f"{level:.9f} {code}\n" for level, code in zip(levels, codes))
        figures["sweep_points"] = len(codes)
        figures["inl_lsb"] = inl_lsb(code_transitions(levels, codes, 1, 255))
    except (BenchError, DeckError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"cal: {error!r}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
