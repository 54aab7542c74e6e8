import contextlib
import io
import os
import sys
import tempfile
import unittest

from helpers import write

FLOW = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow")
sys.path.insert(0, os.path.normpath(FLOW))

import figures
from figures import FlowError

REPORT = """slow setup 1.7016
slow hold 0.7952
fast setup 7.1250
fast hold 0.2386
"""

METRICS = """{
\t"detailedroute__route__wirelength": 9120,
\t"detailedroute__route__drc_errors__iter:4": 2,
\t"detailedroute__route__drc_errors": 0,
\t"detailedroute__route__net": 611
}"""


class Slack(unittest.TestCase):
    def test_known_answer(self):
        slacks = figures.corner_slacks(REPORT)
        self.assertEqual(slacks, {"slow": 0.7952, "fast": 0.2386})

    def test_setup_worse_than_hold(self):
        text = "slow setup -0.31\nslow hold 0.12\nfast setup 4.0\nfast hold 0.05\n"
        self.assertEqual(figures.corner_slacks(text), {"slow": -0.31, "fast": 0.05})

    def test_hold_worse_than_setup(self):
        text = "slow hold 0.12\nslow setup 0.31\nfast hold -0.05\nfast setup 4.0\n"
        self.assertEqual(figures.corner_slacks(text), {"slow": 0.12, "fast": -0.05})

    def test_order_of_lines(self):
        text = "fast hold 0.2386\nslow hold 0.7952\nfast setup 7.1250\n\nslow setup 1.7016\n"
        self.assertEqual(figures.corner_slacks(text), {"slow": 0.7952, "fast": 0.2386})

    def test_missing_check(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks("slow setup 1.7\nslow hold 0.8\nfast setup 7.1\n")

    def test_empty_report(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks("")

    def test_garbled_number(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks(REPORT.replace("0.2386", "0.23.86"))

    def test_unknown_corner(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks(REPORT + "typical setup 3.0\n")

    def test_line_given_twice(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks(REPORT + "slow hold 0.9\n")

    def test_unconstrained_corner(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks(REPORT.replace("7.1250", "1e+30"))

    def test_not_a_number(self):
        with self.assertRaises(FlowError):
            figures.corner_slacks(REPORT.replace("0.7952", "nan"))


class Violations(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(figures.route_violations(METRICS), 0)

    def test_final_count_wins_over_iterations(self):
        text = METRICS.replace('drc_errors": 0', 'drc_errors": 3')
        self.assertEqual(figures.route_violations(text), 3)

    def test_missing_count(self):
        with self.assertRaises(FlowError):
            figures.route_violations('{"detailedroute__route__drc_errors__iter:4": 2}')

    def test_garbled_file(self):
        with self.assertRaises(FlowError):
            figures.route_violations(METRICS[:40])

    def test_count_not_an_integer(self):
        with self.assertRaises(FlowError):
            figures.route_violations('{"detailedroute__route__drc_errors": "none"}')


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = self.temporary.name

    def tearDown(self):
        self.temporary.cleanup()

    def place(self, name, text):
        os.makedirs(os.path.join(self.folder, os.path.dirname(name)), exist_ok=True)
        write(self.folder, name, text)

    def run_main(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = figures.main(["figures.py", self.folder])
        return status, out.getvalue()

    def test_prints_figures(self):
        self.place(figures.SLACK_REPORT, REPORT)
        self.place(figures.ROUTE_METRICS, METRICS)
        status, out = self.run_main()
        self.assertEqual(status, 0)
        self.assertEqual(out, "slack_slow_ns = 0.7952\nslack_fast_ns = 0.2386\nroute_violations = 0\n")

    def test_missing_route_metrics(self):
        self.place(figures.SLACK_REPORT, REPORT)
        status, out = self.run_main()
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_missing_slack_report(self):
        self.place(figures.ROUTE_METRICS, METRICS)
        status, out = self.run_main()
        self.assertEqual(status, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
