import os
import subprocess
import sys
import tempfile
import unittest

from helpers import SCRIPTS, write

import capture
from measure import LSB, MeasureError

INPUTS = {0: 0.8, 1: 0.5, 2: 0.25, 3: 0.3, 4: 0.4, 5: 0.45, 6: 0.55, 7: 0.6, 8: 0.7,
          9: 0.75, 10: 0.2, 11: 0.8}


def run_log(held=None, skip=(), extra=""):
    held = dict(held or {})
    lines = ["t_release_us = 10"]
    lines += [f"in_{k} = {v}" for k, v in INPUTS.items()]
    lines += [f"held_{k} = {held.get(k, INPUTS[k] - 0.001)}" for k in range(10)]
    lines += ["Transient timepoints = 25000"]
    lines = [line for line in lines if line.split()[0] not in skip]
    return "\n".join(lines) + "\n" + extra


def events(codes, trim=140, before=""):
    lines = ["1000 cal_done 140 12", before, "5000 pd 1", "10000 pd 0", "11000 wr_fall"]
    lines += [f"{time} code {chan} {code} {trim} 12" for time, chan, code in codes]
    return "\n".join(line for line in lines if line) + "\n"


GOOD = [(12500, 0, 258), (18000, 1, 126), (23000, 10, 0)]


class Capture(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def case(self, log, cosim):
        write(self.folder.name, "run.log", log)
        write(self.folder.name, "cosim_events.txt", cosim)
        return capture.measure(self.folder.name)[0]

    def test_known_answer(self):
        figures = self.case(run_log(), events(GOOD))
        self.assertAlmostEqual(figures["err_full_lsb"], 2.0)
        self.assertAlmostEqual(figures["err_mid_lsb"], 2.0)
        self.assertAlmostEqual(figures["err_ref_lo_lsb"], 0.0)
        self.assertAlmostEqual(figures["first_code_us"], 2.5)
        self.assertEqual(figures["cells_sampled"], 10)
        self.assertEqual(figures["trim_held"], 1)
        self.assertAlmostEqual(figures["pedestal_mv"], -1.0)
        self.assertEqual(figures["tranpoints"], 25000)

    def test_pedestal_sign(self):
        figures = self.case(run_log(held={1: 0.5025}), events(GOOD))
        self.assertAlmostEqual(figures["pedestal_mv"], 2.5)

    def test_worst_first_and_last(self):
        first = self.case(run_log(), events([(12500, 0, 259), (18000, 1, 127), (23000, 10, 0)]))
        self.assertAlmostEqual(first["err_max_lsb"], 3.0)
        last = self.case(run_log(), events([(12500, 0, 256), (18000, 1, 127), (23000, 10, 3)]))
        self.assertAlmostEqual(last["err_max_lsb"], 3.0)

    def test_first_code_after_release_counts(self):
        before = "9000 code 1 120 140 12"
        codes = [(12500, 0, 256), (18000, 1, 128), (19000, 1, 140), (23000, 10, 0)]
        figures = self.case(run_log(), events(codes, before=before))
        self.assertAlmostEqual(figures["err_mid_lsb"], 0.0)

    def test_cell_not_sampled(self):
        held = {4: INPUTS[4] - 7 * LSB, 9: INPUTS[9] + 5 * LSB}
        self.assertEqual(self.case(run_log(held), events(GOOD))["cells_sampled"], 9)

    def test_trim_changed(self):
        codes = events(GOOD[:2]) + "23000 code 10 0 141 12\n"
        self.assertEqual(self.case(run_log(), codes)["trim_held"], 0)

    def test_trim_from_last_calibration(self):
        self.assertEqual(self.case(run_log(), events(GOOD, trim=150, before="2000 cal_done 150 13"))
                         ["trim_held"], 1)

    def test_failures(self):
        cases = {
            "missing line": (run_log(skip=["held_9"]), events(GOOD)),
            "no time points": (run_log(skip=["Transient"]), events(GOOD)),
            "garbled number": (run_log(extra="in_3 = abc\n"), events(GOOD)),
            "missing cell": (run_log(), events(GOOD[:2])),
            "no cal_done": (run_log(), events(GOOD).replace("1000 cal_done 140 12\n", "")),
            "no codes": (run_log(), events([])),
        }
        for name, (log, cosim) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                self.case(log, cosim)

    def test_missing_file(self):
        write(self.folder.name, "run.log", run_log())
        with self.assertRaises(MeasureError):
            capture.measure(self.folder.name)

    def test_exit_status(self):
        script = os.path.join(SCRIPTS, "capture.py")
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        write(self.folder.name, "run.log", run_log())
        write(self.folder.name, "cosim_events.txt", events(GOOD))
        good = subprocess.run([sys.executable, script], env=environment,
                              capture_output=True, text=True)
        self.assertEqual(good.returncode, 0)
        self.assertIn("err_max_lsb = 2", good.stdout)
        self.assertIn("code_10 = 0", good.stdout)

        write(self.folder.name, "run.log", run_log(extra="in_3 = abc\n"))
        bad = subprocess.run([sys.executable, script], env=environment,
                             capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)
        self.assertEqual(bad.stdout, "")
        self.assertIn("in_3", bad.stderr)


if __name__ == "__main__":
    unittest.main()
