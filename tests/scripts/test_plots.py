import importlib.util
import os
import tempfile
import unittest

from helpers import write

from measure import MeasureError

PLOTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "doc", "plots.py")
spec = importlib.util.spec_from_file_location("plots", os.path.normpath(PLOTS))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

LEVELS = [0.2 + k * 0.6 / 11 for k in range(12)]


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name, text):
        write(self.folder.name, name, text)
        return os.path.join(self.folder.name, name)


class Sweep(Files):
    def test_known_errors(self):
        path = self.path("sweep.txt", "input_v code\n0.2 0\n0.5 129\n0.8 255\n")
        levels, codes = plots.read_sweep(path)
        self.assertEqual(codes, [0, 129, 255])
        errors = plots.code_errors(levels, codes)
        self.assertAlmostEqual(errors[0], 0, places=9)
        self.assertAlmostEqual(errors[1], 1, places=9)
        self.assertAlmostEqual(errors[2], -1, places=9)

    def test_mean_takes_out_the_sawtooth(self):
        levels = [0.2 + (k - 8) * 0.6 / 1024 for k in range(40)]
        codes = [max(0, round((v - 0.2) / (0.6 / 256) + 0.6)) for v in levels]
        errors = plots.code_errors(levels, codes)
        means = plots.mean_per_code(errors[8:], 4)
        self.assertEqual(len(means), len(errors) - 8 - 3)
        for mean in means:
            self.assertAlmostEqual(mean, 0.625, places=9)

    def test_mean_of_too_few(self):
        with self.assertRaises(MeasureError):
            plots.mean_per_code([0.1, 0.2, 0.3], 4)

    def test_garbled_code(self):
        with self.assertRaises(MeasureError):
            plots.read_sweep(self.path("sweep.txt", "input_v code\n0.2 0\n0.5 1x9\n"))

    def test_falling_levels(self):
        with self.assertRaises(MeasureError):
            plots.read_sweep(self.path("sweep.txt", "input_v code\n0.5 128\n0.2 0\n"))

    def test_no_header(self):
        with self.assertRaises(MeasureError):
            plots.read_sweep(self.path("sweep.txt", "0.2 0\n0.5 128\n"))

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            plots.read_sweep(os.path.join(self.folder.name, "sweep.txt"))


class Slopes(Files):
    def table(self, codes):
        return "".join(f"ramp_slope_{code} {97.3e3 * (0.7 + code / 425):.12e}\n" for code in codes)

    def test_known_shares(self):
        path = self.path("model_parameters.txt", "held_a1 1.0\n" + self.table(range(256)))
        shares = plots.slope_shares(plots.read_parameters(path))
        self.assertEqual(len(shares), 256)
        self.assertAlmostEqual(shares[0], 0.7, places=9)
        self.assertAlmostEqual(shares[255], 1.3, places=9)

    def test_missing_code(self):
        path = self.path("model_parameters.txt", self.table(code for code in range(256) if code != 17))
        with self.assertRaises(MeasureError):
            plots.slope_shares(plots.read_parameters(path))

    def test_garbled_value(self):
        with self.assertRaises(MeasureError):
            plots.read_parameters(self.path("model_parameters.txt", "ramp_slope_0 nan\n"))

    def test_name_twice(self):
        with self.assertRaises(MeasureError):
            plots.read_parameters(self.path("model_parameters.txt", "held_a1 1.0\nheld_a1 0.9\n"))


class Nonlinearity(unittest.TestCase):
    def test_known_cubic(self):
        read = [0.44 + 0.8 * s + 0.01 * s * s - 0.02 * s ** 3 for s in (v - 0.5 for v in LEVELS)]
        inputs, curve, cells, deviations = plots.nonlinearity(LEVELS, read, points=7)
        self.assertAlmostEqual(inputs[0], 0.2, places=9)
        self.assertAlmostEqual(inputs[-1], 0.8, places=9)

        # a2 S^2 + a3 S^3 over a1 x 0.6 V: +0.3 %FS at 0.2 V, +0.075 %FS at 0.8 V
        self.assertAlmostEqual(curve[0], 0.3, places=6)
        self.assertAlmostEqual(curve[-1], 0.075, places=6)
        self.assertAlmostEqual(curve[3], 0, places=9)
        self.assertAlmostEqual(deviations[0], 0.3, places=6)
        self.assertEqual(cells, LEVELS)

    def test_falling_gain(self):
        read = [0.5 - 0.8 * (v - 0.5) for v in LEVELS]
        with self.assertRaises(MeasureError):
            plots.nonlinearity(LEVELS, read)


class Loop(Files):
    def test_known_columns(self):
        path = self.path("buf_loop_045.txt", " frequency loop_db loop_deg\n"
                                             " 1.0e1 6.0e1 -1.0e-2\n 1.0e7 0.0 -1.08e2\n")
        frequency, loop_db, loop_deg = plots.read_loop(path)
        self.assertEqual(list(frequency), [10, 1e7])
        self.assertEqual(list(loop_db), [60, 0])
        self.assertEqual(list(loop_deg), [-0.01, -108])

    def test_garbled_row(self):
        path = self.path("buf_loop_045.txt", " frequency loop_db loop_deg\n 1.0e1 6.0e1\n")
        with self.assertRaises(MeasureError):
            plots.read_loop(path)

    def test_falling_frequency(self):
        path = self.path("buf_loop_045.txt", " frequency loop_db loop_deg\n"
                                             " 1.0e7 0.0 -1.08e2\n 1.0e1 6.0e1 -1.0e-2\n")
        with self.assertRaises(MeasureError):
            plots.read_loop(path)


class Source(Files):
    def test_extracted(self):
        path = self.path("cells.spice", "* The cells of bench linearity\n* mr_core, extracted by Magic\n")
        self.assertEqual(plots.core_source(path), "extracted")

    def test_schematic(self):
        path = self.path("cells.spice", "* The cells of bench linearity\n* mr_core\n.subckt mr_core a b\n")
        self.assertEqual(plots.core_source(path), "schematic")

    def test_no_core(self):
        with self.assertRaises(MeasureError):
            plots.core_source(self.path("cells.spice", "* The cells of bench stability\n* mr_bias\n"))

    def test_missing_run(self):
        with self.assertRaises(MeasureError):
            plots.locate([self.folder.name], "cal", "tt", "sweep.txt")


if __name__ == "__main__":
    unittest.main()


class Drift(Files):
    def capture(self, run, text):
        os.makedirs(os.path.join(self.folder.name, run))
        write(os.path.join(self.folder.name, run), "command.log", text)

    def test_signed_errors_in_order_of_temperature(self):
        self.capture("b", "capture_temp_c = 85\ncode_0 = 258\ncode_1 = 127\ncode_10 = 0\n")
        self.capture("a", "capture_temp_c = -40\ncode_0 = 255\ncode_1 = 128\ncode_10 = 1\n")
        points = plots.read_drift(self.folder.name)
        self.assertEqual([temp for temp, _ in points], [-40.0, 85.0])
        self.assertAlmostEqual(points[0][1]["code_0"], -1.0)
        self.assertAlmostEqual(points[1][1]["code_0"], 2.0)
        self.assertAlmostEqual(points[1][1]["code_1"], -1.0)
        self.assertAlmostEqual(points[0][1]["code_10"], 1.0)

    def test_missing_code(self):
        self.capture("a", "capture_temp_c = 27\ncode_0 = 256\ncode_1 = 128\n")
        with self.assertRaises(MeasureError):
            plots.read_drift(self.folder.name)

    def test_same_temperature_twice(self):
        self.capture("a", "capture_temp_c = 27\ncode_0 = 256\ncode_1 = 128\ncode_10 = 0\n")
        self.capture("b", "capture_temp_c = 27\ncode_0 = 256\ncode_1 = 128\ncode_10 = 0\n")
        with self.assertRaises(MeasureError):
            plots.read_drift(self.folder.name)

    def test_no_captures(self):
        with self.assertRaises(MeasureError):
            plots.read_drift(self.folder.name)
