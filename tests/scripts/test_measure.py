import os
import tempfile
import unittest

from helpers import write

import measure
from measure import MeasureError


def cubic(a0, a1, a2, a3, levels):
    return [a0 + a1 * (v - 0.5) + a2 * (v - 0.5) ** 2 + a3 * (v - 0.5) ** 3 for v in levels]


TWELVE = [0.2 + k * 0.6 / 11 for k in range(12)]


class Fit(unittest.TestCase):
    def test_cubic_recovered(self):
        read = cubic(0.44, 0.8, 0.01, -0.02, TWELVE)
        for got, want in zip(measure.cubic_fit(TWELVE, read), [0.44, 0.8, 0.01, -0.02]):
            self.assertAlmostEqual(got, want, places=10)

    def test_line_through_points(self):
        intercept, slope = measure.polyfit([1.0, 2.0, 3.0], [1.0, 3.0, 5.0], 1)
        self.assertAlmostEqual(intercept, -1.0)
        self.assertAlmostEqual(slope, 2.0)

    def test_too_few_points(self):
        with self.assertRaises(MeasureError):
            measure.cubic_fit([0.2, 0.5, 0.8], [0.2, 0.5, 0.8])

    def test_repeated_level(self):
        with self.assertRaises(MeasureError):
            measure.cubic_fit([0.5] * 6, [0.5] * 6)


class Nonlinearity(unittest.TestCase):
    # |0.01 S^2 - 0.02 S^3| peaks at S = -0.3 V: 1.44 mV over 0.8 x 0.6 V is 0.3 %
    def test_known_answer(self):
        coefficients = measure.cubic_fit(TWELVE, cubic(0.44, 0.8, 0.01, -0.02, TWELVE))
        self.assertAlmostEqual(measure.nonlinearity_pct(coefficients), 0.3, places=6)

    def test_referred_through_gain(self):
        self.assertAlmostEqual(measure.nonlinearity_pct([0.0, 0.4, 0.01, -0.02]), 0.6, places=9)

    def test_square_term_alone(self):
        self.assertAlmostEqual(measure.nonlinearity_pct([0.0, 1.0, 0.02, 0.0]), 0.3, places=9)

    def test_straight_line(self):
        self.assertAlmostEqual(measure.nonlinearity_pct([0.1, 0.83, 0.0, 0.0]), 0.0, places=12)

    def test_inverted_gain_fails(self):
        with self.assertRaises(MeasureError):
            measure.nonlinearity_pct([0.0, -0.8, 0.01, 0.0])


class Residual(unittest.TestCase):
    # (1, -4, 6, -4, 1) on five even levels has no part along 1, S, S^2 or S^3,
    # so the fit stays on the line and the largest residual is 6 x 0.1 mV
    LEVELS = [0.2, 0.35, 0.5, 0.65, 0.8]
    BUMP = [1, -4, 6, -4, 1]

    def test_known_answer(self):
        read = [0.44 + 0.8 * (v - 0.5) + 1e-4 * b for v, b in zip(self.LEVELS, self.BUMP)]
        coefficients = measure.cubic_fit(self.LEVELS, read)
        self.assertAlmostEqual(coefficients[1], 0.8, places=9)
        self.assertAlmostEqual(measure.fit_residual_pct(self.LEVELS, read, coefficients),
                               100 * 0.6e-3 / (0.8 * 0.6), places=6)


class Pattern(unittest.TestCase):
    def line(self):
        return [0.2 + 0.8 * (v - 0.2) for v in TWELVE]

    def test_all_on_line(self):
        self.assertEqual(measure.cells_on_line(TWELVE, self.line(), 0.8), 12)

    def test_one_cell_far_off(self):
        read = self.line()
        read[5] += 10 * measure.LSB * 0.8
        self.assertEqual(measure.cells_on_line(TWELVE, read, 0.8), 11)

    def test_one_cell_near(self):
        read = self.line()
        read[5] -= 3 * measure.LSB * 0.8
        self.assertEqual(measure.cells_on_line(TWELVE, read, 0.8), 12)


class CellGain(unittest.TestCase):
    # cells 0 to 2 hold 0.35, 0.5 and 0.65 V, cell 3 the 0.2 V and cell 4 the 0.8 V reference
    APPLIED = [0.35, 0.5, 0.65, 0.2, 0.8]

    def read(self, gains):
        return [0.2 + g * (v - 0.2) for g, v in zip(gains, self.APPLIED)]

    def test_matched_cells(self):
        read = self.read([0.8] * 5)
        self.assertAlmostEqual(measure.cell_gain_error_lsb(self.APPLIED, read, 3, 4), 0.0)

    def test_known_answer(self):
        # 0.5 % more gain on cell 1 is 1.28 counts at full scale
        read = self.read([0.8, 0.804, 0.8, 0.8, 0.8])
        self.assertAlmostEqual(measure.cell_gain_error_lsb(self.APPLIED, read, 3, 4), 1.28)

    def test_low_gain_counts_too(self):
        read = self.read([0.8, 0.796, 0.8, 0.8, 0.8])
        self.assertAlmostEqual(measure.cell_gain_error_lsb(self.APPLIED, read, 3, 4), 1.28)

    def test_worst_either_order(self):
        first = self.read([0.8, 0.804, 0.8008, 0.8, 0.8])
        last = self.read([0.8008, 0.8, 0.804, 0.8, 0.8])
        self.assertAlmostEqual(measure.cell_gain_error_lsb(self.APPLIED, first, 3, 4), 1.28)
        self.assertAlmostEqual(measure.cell_gain_error_lsb(self.APPLIED, last, 3, 4), 1.28)

    def test_swapped_references(self):
        with self.assertRaises(MeasureError):
            measure.cell_gain_error_lsb(self.APPLIED, self.read([0.8] * 5), 4, 3)

    def test_short_table(self):
        with self.assertRaises(MeasureError):
            measure.cell_gain_error_lsb(self.APPLIED, self.read([0.8] * 5)[:4], 3, 4)


class TimePoints(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, "run.log")

    def test_last_count(self):
        write(self.folder.name, "run.log",
              "Transient timepoints = 120\n\nTransient timepoints = 31535\n"
              "Transient iterations = 90000\n")
        self.assertEqual(measure.read_time_points(self.path), 31535)

    def test_missing(self):
        write(self.folder.name, "run.log", "Transient iterations = 90000\n")
        with self.assertRaises(MeasureError):
            measure.read_time_points(self.path)

    def test_garbled(self):
        write(self.folder.name, "run.log", "Transient timepoints = 3e4x\n")
        with self.assertRaises(MeasureError):
            measure.read_time_points(self.path)


class Codes(unittest.TestCase):
    def test_ideal(self):
        self.assertAlmostEqual(measure.ideal_code(0.2), 0.0)
        self.assertAlmostEqual(measure.ideal_code(0.5), 128.0)
        self.assertAlmostEqual(measure.ideal_code(0.8), 256.0)

    def test_two_high_and_two_low(self):
        self.assertAlmostEqual(measure.code_error_lsb(130, 0.5), 2.0)
        self.assertAlmostEqual(measure.code_error_lsb(126, 0.5), 2.0)
        self.assertAlmostEqual(measure.code_error_lsb(258, 0.8), 2.0)

    def test_worst_either_order(self):
        self.assertEqual(measure.worst([3.0, 1.0, 0.5], "e"), 3.0)
        self.assertEqual(measure.worst([0.5, 1.0, 3.0], "e"), 3.0)

    def test_worst_of_nothing(self):
        with self.assertRaises(MeasureError):
            measure.worst([], "e")


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def test_figures(self):
        write(self.folder.name, "run.log",
              "in_3 = 4.5e-01\nnoise\nt_release_us              =  1.25\nin_3 = 0.5\n")
        figures = measure.read_figures(self.path("run.log"), ["in_3", "t_release_us"])
        self.assertEqual(figures, {"in_3": 0.5, "t_release_us": 1.25})

    def test_meas_lines(self):
        write(self.folder.name, "run.log",
              "in_0                =  8.000000e-01 from=  1.000000e-06 to=  2.000000e-06\n"
              "held_0              =  7.990000e-01\n"
              "t_first             =  5.000000e-07 at=  1.000000e-06\n")
        figures = measure.read_figures(self.path("run.log"), ["in_0", "held_0", "t_first"])
        self.assertEqual(figures, {"in_0": 0.8, "held_0": 0.799, "t_first": 5e-7})

    def test_trailing_junk(self):
        write(self.folder.name, "run.log", "in_0 = 0.8 volts\n")
        with self.assertRaises(MeasureError):
            measure.read_figures(self.path("run.log"), ["in_0"])

    def test_garbled_figure(self):
        write(self.folder.name, "run.log", "in_3 = abc\n")
        with self.assertRaises(MeasureError):
            measure.read_figures(self.path("run.log"), ["in_3"])

    def test_not_finite_figure(self):
        write(self.folder.name, "run.log", "in_3 = nan\n")
        with self.assertRaises(MeasureError):
            measure.read_figures(self.path("run.log"), ["in_3"])

    def test_missing_figure(self):
        write(self.folder.name, "run.log", "in_3 = 0.5\n")
        with self.assertRaises(MeasureError):
            measure.read_figures(self.path("run.log"), ["in_3", "in_4"])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_figures(self.path("run.log"), ["in_3"])
        with self.assertRaises(MeasureError):
            measure.read_pairs(self.path("pairs.txt"))
        with self.assertRaises(MeasureError):
            measure.read_events(self.path("events.txt"))

    def test_pairs(self):
        write(self.folder.name, "pairs.txt", "cell applied_v read_v\n1 0.8 0.68\n0 0.2 0.2\n")
        self.assertEqual(measure.read_pairs(self.path("pairs.txt")), [(0.2, 0.2), (0.8, 0.68)])

    def test_bad_pairs(self):
        for text in ["0 0.2 0.2\n",
                     "cell applied_v read_v\n",
                     "cell applied_v read_v\n0 0.2\n",
                     "cell applied_v read_v\n0 0.2 x\n",
                     "cell applied_v read_v\n0 0.2 0.2\n0 0.3 0.3\n"]:
            write(self.folder.name, "pairs.txt", text)
            with self.subTest(text=text), self.assertRaises(MeasureError):
                measure.read_pairs(self.path("pairs.txt"))

    def test_events(self):
        write(self.folder.name, "events.txt",
              "100.5 cal_done 128 12\n\n2000 pd 1\n3000 wr_fall\n4000 code 1 130 128 12\n"
              "5000 raw 11 268 200\n")
        events = measure.read_events(self.path("events.txt"))
        self.assertEqual([e["kind"] for e in events], ["cal_done", "pd", "wr_fall", "code", "raw"])
        self.assertEqual(events[4]["raw"], 268)
        self.assertEqual(events[3]["chan"], 1)
        self.assertEqual(events[3]["code"], 130)
        self.assertEqual(events[0]["time_ns"], 100.5)

    def test_bad_events(self):
        for text in ["100 code 1 130 128\n",
                     "100 code 1 13x 128 12\n",
                     "abc cal_done 1 2\n",
                     "100 calibrated 1 2\n",
                     "100 pd 2\n",
                     "100 raw 11 268\n"]:
            write(self.folder.name, "events.txt", text)
            with self.subTest(text=text), self.assertRaises(MeasureError):
                measure.read_events(self.path("events.txt"))


if __name__ == "__main__":
    unittest.main()
