"""Cubic fit, NL and pattern check of the linearity bench's read-back."""

import os
import sys

from measure import (MeasureError, cell_gain_error_lsb, cells_on_line, cubic_fit,
                     fit_residual_pct, post_main, nonlinearity_pct, read_pairs)

CELLS = 12
REF_LO = 10
REF_HI = 11


def measure(folder):
    pairs = read_pairs(os.path.join(folder, "linearity_pairs.txt"))
    if len(pairs) != CELLS:
        raise MeasureError(f"{len(pairs)} cells in the read-back table, not {CELLS}")
    applied = [v for v, _ in pairs]
    read = [y for _, y in pairs]
    coefficients = cubic_fit(applied, read)
    return {
        "nl_pct": nonlinearity_pct(coefficients),
        "fit_residual_pct": fit_residual_pct(applied, read, coefficients),
        "cells_read": cells_on_line(applied, read, coefficients[1]),
        "a1": coefficients[1],
        "gain_err_lsb": cell_gain_error_lsb(applied, read, REF_LO, REF_HI),
    }


if __name__ == "__main__":
    sys.exit(post_main("linearity", lambda folder: measure(folder).items()))
