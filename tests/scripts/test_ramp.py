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
RUNS = ["128", "0", "255", "wake", "vdda", "vccd", "cold", "hot"]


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


def reset_wave(peak=0.82, t_reset=8.5e-6, pin_mv=0.0, copy_mv=0.0, step=1e-9):
    """wrdata text of the wake run's reset: the ramp rises to peak at t_reset and
    resets, the copy sits copy_mv from the pin through the first step, and the pin
    sits pin_mv above its 0.2 V source from 150 to 250 ns after t_reset."""
    slope = (peak - 0.18) / (t_reset - ramp.T_GO)
    lines = [" time v(ramp) v(vref_lo) v(x1.copy)"]
    times = [k * 10e-9 for k in range(int(round(t_reset / 10e-9)))]
    times += [t_reset + k * step for k in range(int(round(600e-9 / step)) + 1)]
    for t in times:
        if t <= t_reset:
            v = 0.18 + slope * max(0.0, t - ramp.T_GO)
        else:
            v = 0.2
        pin = 0.2 + (pin_mv * 1e-3 if 150e-9 <= t - t_reset <= 250e-9 else 0.0)
        copy = pin + (copy_mv * 1e-3 if 0 < t - t_reset <= 120e-9 else 0.0)
        lines.append(f" {t:.12e} {v:.12e} {pin:.12e} {copy:.12e}")
    return "\n".join(lines) + "\n"


def log(temperatures):
    """run.log text with a marker and an analysis line for each run."""
    lines = ["Circuit: * run at tt"]
    for name, temperature in temperatures.items():
        lines += [f"ramp run {name}", "",
                  f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000", "No. of Data Rows : 9"]
    lines += [f"Transient timepoints = {1000 + k}" for k in range(len(RUNS))]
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
            "cold": {"share": 1.002, "start_lsb": 10.0, "end": 10e-6},
            "hot": {"share": 0.9995, "start_lsb": 10.1, "end": 10e-6},
        }
        self.temperatures = {"128": 27.0, "cold": -40.0, "hot": 85.0}
        self.reset = {}

    def measure(self):
        for name, shape in self.runs.items():
            write(self.folder.name, f"ramp_{name}.txt", wave(**shape))
        if self.reset is not None:
            write(self.folder.name, "ramp_reset.txt", reset_wave(**self.reset))
        write(self.folder.name, "run.log", log(self.temperatures))
        return ramp.measure(self.folder.name, temperature=27.0)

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

    def test_reset_charge(self):
        # 1 mV over 100 ns through 1 kOhm is 100 fC, given back to the source
        self.reset = {"pin_mv": 1.0, "copy_mv": 2.0}
        figures = self.measure()
        self.assertAlmostEqual(figures["lo_reset_charge_fc"], -100.0, delta=1.0)
        self.assertAlmostEqual(figures["copy_offset_mv"], 2.0, places=6)

    def test_reset_charge_sign(self):
        self.reset = {"pin_mv": -0.5, "copy_mv": -3.0}
        figures = self.measure()
        self.assertAlmostEqual(figures["lo_reset_charge_fc"], 50.0, delta=0.5)
        self.assertAlmostEqual(figures["copy_offset_mv"], -3.0, places=6)

    def test_reset_short_of_full_scale(self):
        self.reset = {"peak": 0.6}
        with self.assertRaises(MeasureError):
            self.measure()

    def test_reset_cut_short(self):
        self.measure()
        text = reset_wave().splitlines()
        write(self.folder.name, "ramp_reset.txt", "\n".join(text[:-300]) + "\n")
        with self.assertRaises(MeasureError):
            ramp.measure(self.folder.name, temperature=27.0)

    def test_reset_missing_or_garbled(self):
        self.reset = None
        with self.assertRaises(MeasureError):
            self.measure()
        write(self.folder.name, "ramp_reset.txt", reset_wave().replace("v(x1.copy)", "v(copy)"))
        with self.assertRaises(MeasureError):
            ramp.measure(self.folder.name, temperature=27.0)

    def test_supplies(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["slope_vdda_pct"], 0.1, places=6)
        self.assertAlmostEqual(figures["start_vdda_lsb"], 0.5, places=6)
        self.assertAlmostEqual(figures["full_scale_vdda_count"], 266 * 0.001 + 0.5, places=5)
        self.assertAlmostEqual(figures["slope_vccd_pct"], 0.1, places=6)
        self.assertAlmostEqual(figures["start_vccd_lsb"], 0.2, places=6)
        self.assertAlmostEqual(figures["full_scale_vccd_count"], 266 * 0.001 + 0.2, places=5)

    def test_temperature(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["slope_cold_pct"], 0.2, places=6)
        self.assertAlmostEqual(figures["slope_hot_pct"], 0.05, places=6)
        self.assertAlmostEqual(figures["start_hot_lsb"], 0.1, places=6)
        self.assertAlmostEqual(figures["full_scale_temp_count"], 266 * 0.002, places=5)

    def test_worst_temperature_either_end(self):
        self.runs["hot"]["start_lsb"] = 10.0
        for cold, hot in [(1.003, 0.999), (0.999, 1.003)]:
            self.runs["cold"]["share"], self.runs["hot"]["share"] = cold, hot
            with self.subTest(cold=cold, hot=hot):
                self.assertAlmostEqual(self.measure()["full_scale_temp_count"], 266 * 0.003, places=5)

    def test_run_at_wrong_temperature(self):
        for name, temperature in [("hot", 27.0), ("cold", 85.0), ("128", -40.0)]:
            self.temperatures = {"128": 27.0, "cold": -40.0, "hot": 85.0}
            self.temperatures[name] = temperature
            with self.subTest(run=name), self.assertRaises(MeasureError):
                self.measure()

    def test_temperature_missing_from_log(self):
        del self.temperatures["hot"]
        with self.assertRaises(MeasureError):
            self.measure()

    def test_garbled_temperature(self):
        self.measure()
        write(self.folder.name, "run.log",
              "ramp run 128\nDoing analysis at TEMP = 27.0\nramp run cold\n"
              "Doing analysis at TEMP = cold\nramp run hot\nDoing analysis at TEMP = 85\n")
        with self.assertRaises(MeasureError):
            ramp.measure(self.folder.name, temperature=27.0)

    def test_time_points(self):
        self.assertEqual(self.measure()["time_points"], 1000 * len(RUNS) + sum(range(len(RUNS))))
        text = log(self.temperatures).replace("Transient timepoints = 1003\n", "")
        write(self.folder.name, "run.log", text)
        with self.assertRaises(MeasureError):
            ramp.measure(self.folder.name, temperature=27.0)

    def test_no_log(self):
        self.measure()
        os.remove(os.path.join(self.folder.name, "run.log"))
        with self.assertRaises(MeasureError):
            ramp.measure(self.folder.name, temperature=27.0)

    def test_corner_temperature_unknown(self):
        self.measure()
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "ramp.py")],
                                env=dict(environment, SIGNOFF_DIR=self.folder.name),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "ramp.py")],
                                env=dict(environment, SIGNOFF_DIR=self.folder.name, SIGNOFF_TEMP="27"),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("full_scale_temp_count = ", result.stdout)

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
