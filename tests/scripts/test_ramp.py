import os
import subprocess
import sys
import tempfile
import unittest

from helpers import SCRIPTS, write

import ramp
from measure import MeasureError

NOMINAL = ramp.NOMINAL_SLOPE
LSB = ramp.RAMP_LSB
RUNS = ["128", "0", "255", "wake", "vdda", "vccd"]


def wave(share=1.0, start_lsb=10.0, bump_lsb=0.0, run_ua=38.0, off_ua=5e-5, end=16e-6):
    """wrdata text of a straight ramp released at T_GO from start_lsb below 0.2 V,
    with a bump of bump_lsb near 0.45 V, on a time point."""
    slope = share * NOMINAL
    start = 0.2 - start_lsb * LSB
    t_mid = round((ramp.T_GO + (0.45 - start) / slope) / 10e-9) * 10e-9
    lines = [" time v(ramp) v(vref_lo) i(vdda)"]
    for k in range(int(round(end / 10e-9)) + 1):
        t = k * 10e-9
        v = start + slope * max(0.0, t - ramp.T_GO)
        v += bump_lsb * LSB * max(0.0, 1 - abs(t - t_mid) / 50e-9)
        current = off_ua if t < 1e-6 else run_ua
        lines.append(f" {t:.12e} {v:.12e} {0.2:.12e} {-current * 1e-6:.12e}")
    return "\n".join(lines) + "\n"


class Ramp(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.runs = {
            "128": {},
            "0": {"share": 0.666},
            "255": {"share": 1.4},
            "wake": {"share": 1.01, "end": 6e-6},
            "vdda": {"share": 1.001, "start_lsb": 10.5, "end": 10e-6},
            "vccd": {"share": 0.999, "start_lsb": 9.8, "end": 10e-6},
        }

    def measure(self):
        for name, shape in self.runs.items():
            write(self.folder.name, f"ramp_{name}.txt", wave(**shape))
        return ramp.measure(self.folder.name)

    def test_settled(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["slope_share"], 1.0, places=9)
        self.assertAlmostEqual(figures["start_lsb"], 10.0, places=6)
        self.assertAlmostEqual(figures["iramp_ua"], 38.0, places=9)
        self.assertAlmostEqual(figures["ramp_inl_lsb"], 0.0, places=6)

    def test_trim_range(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["slope_lo_share"], 0.666, places=9)
        self.assertAlmostEqual(figures["slope_hi_share"], 1.4, places=9)

    def test_worst_inl_either_run(self):
        for bumps in [(2.0, 0.5), (0.5, 2.0)]:
            self.runs["0"]["bump_lsb"], self.runs["255"]["bump_lsb"] = bumps
            with self.subTest(bumps=bumps):
                self.assertAlmostEqual(self.measure()["ramp_inl_lsb"], 2.0, places=6)

    def test_wake(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["wake_err_pct"], 1.0, places=6)
        self.assertAlmostEqual(figures["ipd_ua"], 5e-5, places=12)
        self.runs["wake"]["share"] = 0.99
        self.assertAlmostEqual(self.measure()["wake_err_pct"], 1.0, places=6)

    def test_supplies(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["slope_vdda_pct"], 0.1, places=6)
        self.assertAlmostEqual(figures["start_vdda_lsb"], 0.5, places=6)
        self.assertAlmostEqual(figures["full_scale_vdda_count"], 266 * 0.001 + 0.5, places=5)
        self.assertAlmostEqual(figures["slope_vccd_pct"], 0.1, places=6)
        self.assertAlmostEqual(figures["start_vccd_lsb"], 0.2, places=6)
        self.assertAlmostEqual(figures["full_scale_vccd_count"], 266 * 0.001 + 0.2, places=5)

    def test_ramp_short_of_top(self):
        self.runs["0"]["end"] = 10e-6
        with self.assertRaises(MeasureError):
            self.measure()

    def test_missing_run(self):
        del self.runs["vccd"]
        with self.assertRaises(MeasureError):
            self.measure()

    def test_exit_status(self):
        self.measure()
        write(self.folder.name, "ramp_wake.txt", " time v(ramp) v(vref_lo)\n 0 0.2 0.2\n")
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "ramp.py")],
                                env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class SupplyStep(unittest.TestCase):
    def test_known_answer(self):
        slope_pct, start_lsb, full_scale = ramp.supply_step((1e5, 10.0), (1.002e5, 9.5))
        self.assertAlmostEqual(slope_pct, 0.2, places=9)
        self.assertAlmostEqual(start_lsb, 0.5, places=9)
        self.assertAlmostEqual(full_scale, 266 * 0.002 + 0.5, places=9)

    def test_both_directions(self):
        up = ramp.supply_step((1e5, 10.0), (1.002e5, 10.5))
        down = ramp.supply_step((1e5, 10.0), (0.998e5, 9.5))
        for a, b in zip(up, down):
            self.assertAlmostEqual(a, b, places=9)


if __name__ == "__main__":
    unittest.main()
