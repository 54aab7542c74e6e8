import os
import subprocess
import sys
import tempfile
import unittest

from helpers import SCRIPTS, write

import storage_caps
from measure import MeasureError


def netlist(extra=(), skip=()):
    lines = ["* extracted mr_core", ".subckt mr_core bus vssa"]
    lines += [f"C{k} xc{k}_s vssa 10f" for k in range(12) if k not in skip]
    lines += [f"Cb{k} xc{k}_s bus 0.1f" for k in range(12) if k not in skip]
    lines += list(extra)
    lines += [".ends"]
    return "\n".join(lines) + "\n"


class StorageCaps(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, "mr_core.spice")

    def figures(self, text):
        write(self.folder.name, "mr_core.spice", text)
        return storage_caps.storage_figures(storage_caps.capacitors(self.path))

    def test_known_answer(self):
        # every cell has 10.1 fF, 0.1 fF of it to the bus; cell 3 has 1.5 fF more,
        # 0.4 fF of it to cell 4 and 0.3 fF to the bus
        figures, femto = self.figures(netlist([
            "C20 xc3_s xc4_s 0.4f", "C21 bus xc3_s 3e-16", "C22 xc3_s vssa 0.0008p"]))
        self.assertAlmostEqual(femto["xc3_s"], 11.6)
        self.assertAlmostEqual(femto["xc4_s"], 10.5)
        self.assertAlmostEqual(figures["storage_max_ff"], 11.6)
        self.assertAlmostEqual(figures["storage_min_ff"], 10.1)
        self.assertAlmostEqual(figures["storage_spread_ff"], 1.5)
        self.assertAlmostEqual(figures["storage_coupling_ff"], 0.4)
        self.assertAlmostEqual(figures["bus_coupling_ff"], 0.4)
        self.assertAlmostEqual(figures["bus_coupling_spread_ff"], 0.3)

    def test_worst_either_order(self):
        first, _ = self.figures(netlist(["C20 xc0_s xc1_s 2f", "C21 xc11_s xc10_s 0.5f",
                                         "C22 xc0_s bus 2f", "C23 xc11_s bus 0.5f"]))
        last, _ = self.figures(netlist(["C20 xc0_s xc1_s 0.5f", "C21 xc11_s xc10_s 2f",
                                        "C22 xc0_s bus 0.5f", "C23 xc11_s bus 2f"]))
        for figures in (first, last):
            self.assertAlmostEqual(figures["storage_coupling_ff"], 2.0)
            self.assertAlmostEqual(figures["bus_coupling_ff"], 2.1)
            self.assertAlmostEqual(figures["storage_spread_ff"], 4.0)

    def test_parallel_pieces_add(self):
        figures, _ = self.figures(netlist(["C20 xc1_s xc2_s 0.3f", "C21 xc2_s xc1_s",
                                           "+ 0.3f"]))
        self.assertAlmostEqual(figures["storage_coupling_ff"], 0.6)

    def test_missing_storage_node(self):
        with self.assertRaises(MeasureError):
            self.figures(netlist(skip=[7]))

    def test_no_bus_coupling(self):
        text = netlist().replace("Cb5 xc5_s bus 0.1f", "Cb5 xc5_s vssa 0.1f")
        with self.assertRaises(MeasureError):
            self.figures(text)

    def test_garbled_value(self):
        with self.assertRaises(MeasureError):
            self.figures(netlist(["C20 xc1_s vssa 1.2q"]))

    def test_missing_file_and_exit_status(self):
        with self.assertRaises(MeasureError):
            storage_caps.capacitors(self.path)
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "storage_caps.py")],
                                env=dict(os.environ, SIGNOFF_NETLIST=self.path),
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
