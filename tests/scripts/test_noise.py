import os
import subprocess
import sys
import tempfile
import unittest

from helpers import SCRIPTS, write

import noise
from measure import LSB, MeasureError

# kT/C of 1 pF at 27 C
KTC_UV = 64.3740

# 200 uV of buffer and 100 uV of preamp at the cell, through 0.82 and a preamp gain of 3
QUIET = {
    "temp_c": 27.0,
    "check_farad": 1e-12,
    "check_noise_v": KTC_UV * 1e-6,
    "buf_noise_v": 0.82 * 200e-6,
    "buf_noise_wide_v": 0.82 * 201e-6,
    "preamp_noise_v": 3 * 0.82 * 100e-6,
    "preamp_noise_wide_v": 3 * 0.82 * 102e-6,
    "preamp_gain": 3.0,
}


def log(figures):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.12e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


class Noise(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, **changes):
        write(self.folder.name, "run.log", log(dict(QUIET, **changes)))
        return noise.measure(self.folder.name)

    def test_parts(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["vn_buf_uv"], 200.0, places=6)
        self.assertAlmostEqual(figures["vn_preamp_uv"], 100.0, places=6)
        self.assertAlmostEqual(figures["vn_ktc_uv"], KTC_UV, places=3)
        self.assertAlmostEqual(figures["vn_ktc_bus_uv"], KTC_UV * (0.18 / 0.82) ** 0.5, places=3)
        self.assertAlmostEqual(figures["res_noise_ratio"], 1.0, places=4)
        self.assertAlmostEqual(figures["buf_band_ratio"], 1.005, places=9)
        self.assertAlmostEqual(figures["preamp_band_ratio"], 1.02, places=9)

    def test_total(self):
        # 200, 100, 64.374 and 30.161 uV in quadrature are 234.64 uV
        self.assertAlmostEqual(self.measure()["vn_lsb"], 234.635e-6 / LSB, delta=2e-5)

    def test_hot(self):
        figures = self.measure(temp_c=85.0, check_noise_v=KTC_UV * 1e-6 * (358.15 / 300.15) ** 0.5)
        self.assertAlmostEqual(figures["vn_ktc_uv"], KTC_UV * (358.15 / 300.15) ** 0.5, places=3)
        self.assertAlmostEqual(figures["res_noise_ratio"], 1.0, places=4)

    def test_silent_resistor(self):
        for ratio in [0.94, 1.06]:
            with self.subTest(ratio=ratio), self.assertRaises(MeasureError):
                self.measure(check_noise_v=ratio * KTC_UV * 1e-6)

    def test_short_band(self):
        with self.assertRaises(MeasureError):
            self.measure(buf_noise_wide_v=0.82 * 211e-6)
        with self.assertRaises(MeasureError):
            self.measure(preamp_noise_wide_v=3 * 0.82 * 106e-6)

    def test_inverted_gain(self):
        with self.assertRaises(MeasureError):
            self.measure(preamp_gain=-3.0)

    def test_missing_figure(self):
        figures = dict(QUIET)
        del figures["preamp_gain"]
        write(self.folder.name, "run.log", log(figures))
        with self.assertRaises(MeasureError):
            noise.measure(self.folder.name)

    def test_exit_status(self):
        write(self.folder.name, "run.log", log(dict(QUIET, buf_noise_wide_v=1.0)))
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "noise.py")],
                                env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
