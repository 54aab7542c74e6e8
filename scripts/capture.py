"""Conversion errors, first-code time and trim hold of the capture bench."""

import os
import sys

from measure import (LSB, MeasureError, code_error_lsb, post_main, read_events, read_figures,
                     read_time_points, worst)

CHECKED = {"err_full_lsb": 0, "err_mid_lsb": 1, "err_ref_lo_lsb": 10}


def measure(folder):
    names = ["t_release_us"] + [f"in_{k}" for k in range(12)] + [f"held_{k}" for k in range(10)]
    log_path = os.path.join(folder, "run.log")
    log = read_figures(log_path, names)
    events = read_events(os.path.join(folder, "cosim_events.txt"))
    release_ns = log["t_release_us"] * 1e3

    # calibration in force at the release
    done = [e for e in events if e["kind"] == "cal_done" and e["time_ns"] <= release_ns]
    if not done:
        raise MeasureError("no cal_done before the power-down release")
    committed_trim = done[-1]["trim"]

    codes = [e for e in events if e["kind"] == "code" and e["time_ns"] > release_ns]
    if not codes:
        raise MeasureError("no code after the power-down release")

    # first code of each checked cell
    figures = {}
    for name, cell in CHECKED.items():
        first = next((e for e in codes if e["chan"] == cell), None)
        if first is None:
            raise MeasureError(f"no code of cell {cell} after the release")
        figures[name] = code_error_lsb(first["code"], log[f"in_{cell}"])
    figures["err_max_lsb"] = worst((figures[name] for name in CHECKED), "errors")

    figures["first_code_us"] = codes[0]["time_ns"] / 1e3 - log["t_release_us"]
    figures["cells_sampled"] = sum(
        1 for k in range(10) if abs(log[f"held_{k}"] - log[f"in_{k}"]) <= 6 * LSB)
    figures["trim_held"] = int(all(e["trim"] == committed_trim for e in codes))
    figures["pedestal_mv"] = (log["held_1"] - log["in_1"]) * 1e3
    figures["tranpoints"] = read_time_points(log_path)
    return figures, codes


def figure_lines(folder):
    figures, codes = measure(folder)
    return list(figures.items()) + [(f"code_{e['chan']}", e["code"]) for e in codes]


if __name__ == "__main__":
    sys.exit(post_main("capture", figure_lines))
