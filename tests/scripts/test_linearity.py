import os
import subprocess
import sys
import tempfile
import unittest

from helpers import SCRIPTS, write

import linearity
from measure import MeasureError

LEVELS = [0.2 + k * 0.6 / 11 for k in range(12)]


def table(levels, read):
    rows = [f"{cell} {v:.9f} {y:.9f}" for cell, (v, y) in enumerate(zip(levels, read))]
    return "cell applied_v read_v\n" + "\n".join(rows) + "\n"


class Linearity(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_cubic(self):
        read = [0.44 + 0.8 * s + 0.01 * s * s - 0.02 * s ** 3 for s in (v - 0.5 for v in LEVELS)]
        write(self.folder.name, "linearity_pairs.txt", table(LEVELS, read))
        figures = linearity.measure(self.folder.name)
        self.assertAlmostEqual(figures["nl_pct"], 0.3, places=5)
        self.assertAlmostEqual(figures["a1"], 0.8, places=6)
        self.assertLess(figures["fit_residual_pct"], 1e-4)
        self.assertEqual(figures["cells_read"], 12)

    def test_missing_cell(self):
        read = [0.2 + 0.8 * (v - 0.2) for v in LEVELS]
        write(self.folder.name, "linearity_pairs.txt", table(LEVELS[:11], read[:11]))
        with self.assertRaises(MeasureError):
            linearity.measure(self.folder.name)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            linearity.measure(self.folder.name)

    def test_garbled_and_exit_status(self):
        read = [0.2 + 0.8 * (v - 0.2) for v in LEVELS]
        text = table(LEVELS, read).replace(f"{read[3]:.9f}", "abc")
        write(self.folder.name, "linearity_pairs.txt", text)
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "linearity.py")],
                                env=dict(os.environ, SIGNOFF_DIR=self.folder.name),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
