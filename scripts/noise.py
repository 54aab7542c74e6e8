"""Read-out noise of the noise bench, referred to the cell."""

import math
import os
import sys

from measure import LSB, MeasureError, post_main, read_figures

BOLTZMANN = 1.380649e-23
CELL_FARAD = 1e-12
READ_GAIN = 0.82

# the poly check may read 5 % off kT/C, and a band 5 % short of the wide one
CHECK_TOLERANCE = 0.05
BAND_TOLERANCE = 1.05

SIMULATED = ["temp_c", "check_farad", "check_noise_v", "buf_noise_v", "buf_noise_wide_v",
             "preamp_noise_v", "preamp_noise_wide_v", "preamp_gain"]


def ktc(kelvin, farad):
    return math.sqrt(BOLTZMANN * kelvin / farad)


def measure(folder):
    log = read_figures(os.path.join(folder, "run.log"), SIMULATED)
    for name in SIMULATED[1:]:
        if log[name] <= 0:
            raise MeasureError(f"{name} = {log[name]:g} is not positive")
    kelvin = log["temp_c"] + 273.15

    # checks on the simulation itself
    res_noise_ratio = log["check_noise_v"] / ktc(kelvin, log["check_farad"])
    buf_band_ratio = log["buf_noise_wide_v"] / log["buf_noise_v"]
    preamp_band_ratio = log["preamp_noise_wide_v"] / log["preamp_noise_v"]

    # parts, referred to the cell
    vn_buf = log["buf_noise_v"] / READ_GAIN
    vn_preamp = log["preamp_noise_v"] / log["preamp_gain"] / READ_GAIN
    vn_ktc = ktc(kelvin, CELL_FARAD)

    # The bus precharge leaves its kT/C on the bus after sharing with the cell.
    vn_ktc_bus = vn_ktc * math.sqrt((1 - READ_GAIN) / READ_GAIN)

    figures = {
        "res_noise_ratio": res_noise_ratio,
        "buf_band_ratio": buf_band_ratio,
        "preamp_band_ratio": preamp_band_ratio,
        "vn_buf_uv": vn_buf * 1e6,
        "vn_preamp_uv": vn_preamp * 1e6,
        "vn_ktc_uv": vn_ktc * 1e6,
        "vn_ktc_bus_uv": vn_ktc_bus * 1e6,
    }

    # The total is withheld when poly resistors are silent or when the noise
    # still grows above 1 GHz, since either would read low.
    if abs(res_noise_ratio - 1) >= CHECK_TOLERANCE:
        raise MeasureError(f"res_high_po noise reads {res_noise_ratio:.4g} of kT/C")
    for name in ["buf_band_ratio", "preamp_band_ratio"]:
        if figures[name] >= BAND_TOLERANCE:
            raise MeasureError(f"{name} = {figures[name]:.4g}, noise still grows above 1 GHz")
    total = math.sqrt(vn_buf ** 2 + vn_preamp ** 2 + vn_ktc ** 2 + vn_ktc_bus ** 2)
    figures["vn_lsb"] = total / LSB
    return figures


if __name__ == "__main__":
    sys.exit(post_main("noise", lambda folder: measure(folder).items()))
