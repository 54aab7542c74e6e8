import os
import tempfile
import unittest

import numpy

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

    def test_lengths_differ(self):
        with self.assertRaises(MeasureError):
            measure.polyfit([1.0, 2.0, 3.0], [1.0, 3.0], 1)

    def test_not_finite(self):
        for bad in [float("nan"), float("inf")]:
            with self.subTest(bad=bad), self.assertRaises(MeasureError):
                measure.polyfit([1.0, 2.0, 3.0], [1.0, bad, 5.0], 1)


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


class Crossing(unittest.TestCase):
    # a triangle sampled every 1 s: level 3 is crossed rising at 1.5 and 5.5 s,
    # falling at 2.5 s
    TIME = [0, 1, 2, 3, 4, 5, 6]
    VALUES = [0, 2, 4, 2, 0, 2, 4]

    def test_first_rising(self):
        self.assertAlmostEqual(measure.crossing_time(self.TIME, self.VALUES, 3), 1.5)

    def test_falling(self):
        self.assertAlmostEqual(
            measure.crossing_time(self.TIME, self.VALUES, 3, rising=False), 2.5)

    def test_after(self):
        self.assertAlmostEqual(measure.crossing_time(self.TIME, self.VALUES, 3, after=2), 5.5)

    def test_last(self):
        self.assertAlmostEqual(measure.crossing_time(self.TIME, self.VALUES, 3, last=True), 5.5)

    def test_uneven_steps(self):
        self.assertAlmostEqual(measure.crossing_time([0, 1, 5], [0, 1, 3], 2), 3.0)

    def test_none(self):
        with self.assertRaises(MeasureError):
            measure.crossing_time(self.TIME, self.VALUES, 5)
        with self.assertRaises(MeasureError):
            measure.crossing_time(self.TIME, self.VALUES, 3, rising=False, after=3)

    def test_garbled(self):
        for time, values in [([0, 1, 2], [0, 4]),
                             ([0, 1, 2], [0, float("nan"), 4]),
                             ([0, 2, 1], [0, 2, 4]),
                             ([0], [4])]:
            with self.subTest(time=time, values=values), self.assertRaises(MeasureError):
                measure.crossing_time(time, values, 3)


class ValueAt(unittest.TestCase):
    def test_interpolated(self):
        self.assertAlmostEqual(measure.value_at([0, 1, 3], [0, 2, 3], 2), 2.5)

    def test_outside(self):
        with self.assertRaises(MeasureError):
            measure.value_at([0, 1, 3], [0, 2, 3], 3.5)


class Average(unittest.TestCase):
    def test_time_weighted(self):
        # a plain mean of the three points would read 4
        self.assertAlmostEqual(measure.average([0, 1, 10], [1, 1, 10], 0, 10), 5.05)

    def test_interpolated_ends(self):
        self.assertAlmostEqual(measure.average([0, 1, 2, 3], [0, 2, 2, 0], 0.5, 2.5), 1.75)

    def test_bad_window(self):
        for t_from, t_to in [(2, 1), (1, 1), (-1, 2), (1, 4)]:
            with self.subTest(t_from=t_from, t_to=t_to), self.assertRaises(MeasureError):
                measure.average([0, 1, 2, 3], [0, 2, 2, 0], t_from, t_to)


class Settling(unittest.TestCase):
    # off until the start at 1 s, then 1.2, 0.9, 1.03 and 1.0 from 5 s on;
    # the last point outside 0.95..1.05 is 0.9 at 3 s, and the band's edge is
    # crossed 0.05 / 0.13 of the way to the next point
    TIME = [0, 0.5, 1, 2, 3, 4, 5, 6, 7, 8]
    RISE = [0, 0, 0, 1.2, 0.9, 1.03, 1, 1, 1, 1]

    def settle(self, values, tolerance=0.05, start=1):
        return measure.settle_time(self.TIME, values, start, 6, 8, tolerance)

    def test_known_answer(self):
        self.assertAlmostEqual(self.settle(self.RISE), 2 + 0.05 / 0.13)

    def test_from_above(self):
        values = [2 - v for v in self.RISE]
        self.assertAlmostEqual(self.settle(values), 2 + 0.05 / 0.13)

    def test_negative_final(self):
        values = [-v for v in self.RISE]
        self.assertAlmostEqual(self.settle(values), 2 + 0.05 / 0.13)

    def test_wide_band(self):
        self.assertAlmostEqual(self.settle(self.RISE, tolerance=0.25), 0.75 / 1.2)

    def test_in_band_from_start(self):
        values = [0, 0, 1, 1.02, 0.99, 1, 1, 1, 1, 1]
        self.assertEqual(self.settle(values), 0.0)

    def test_still_ringing(self):
        values = [0, 0, 0, 1.2, 0.9, 1.1, 0.9, 1.1, 0.9, 1.1]
        with self.assertRaises(MeasureError):
            self.settle(values)

    def test_zero_final(self):
        with self.assertRaises(MeasureError):
            self.settle([0] * 10)

    def test_start_in_final_window(self):
        with self.assertRaises(MeasureError):
            self.settle(self.RISE, start=6.5)


class Slope(unittest.TestCase):
    def test_share(self):
        share = measure.slope_share(1e-6, 4e-6, 0.3, 0.6, 97.3e3)
        self.assertAlmostEqual(share, 1e5 / 97.3e3, places=12)

    def test_times_swapped(self):
        with self.assertRaises(MeasureError):
            measure.slope_share(4e-6, 1e-6, 0.3, 0.6, 97.3e3)

    def test_no_nominal(self):
        with self.assertRaises(MeasureError):
            measure.slope_share(1e-6, 4e-6, 0.3, 0.6, 0)


class RampWake(unittest.TestCase):
    # the first ramp takes 3.5 us from 0.25 to 0.6 V, the settled one 3.535 us
    def test_first_steeper(self):
        error = measure.ramp_wake_error_pct(10e-6, 13.5e-6, 50e-6, 53.535e-6)
        self.assertAlmostEqual(error, 1.0, places=9)

    def test_first_slower(self):
        error = measure.ramp_wake_error_pct(50e-6, 53.535e-6, 10e-6, 13.5e-6)
        self.assertAlmostEqual(error, (3.5 / 3.535 - 1) * 100, places=9)

    def test_levels_swapped(self):
        with self.assertRaises(MeasureError):
            measure.ramp_wake_error_pct(13.5e-6, 10e-6, 50e-6, 53.535e-6)
        with self.assertRaises(MeasureError):
            measure.ramp_wake_error_pct(10e-6, 13.5e-6, 53.535e-6, 50e-6)


class Wrdata(unittest.TestCase):
    # as ngspice 45 writes it, with trailing blanks
    TEXT = (" time            v(out)          i(v1)           \n"
            " 0.00000000e+00  0.00000000e+00  0.00000000e+00  \n"
            " 5.00000000e-13  2.49875062e-07 -4.99750125e-07  \n"
            " 1.00000000e-12  7.49500312e-07 -9.99250500e-07  \n")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, "wave.txt")

    def test_columns(self):
        write(self.folder.name, "wave.txt", self.TEXT)
        columns = measure.read_wrdata(self.path, ["time", "i(v1)"])
        self.assertEqual(sorted(columns), ["i(v1)", "time"])
        self.assertEqual(list(columns["time"]), [0.0, 5e-13, 1e-12])
        self.assertEqual(list(columns["i(v1)"]), [0.0, -4.99750125e-07, -9.99250500e-07])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.path, ["time"])

    def test_bad_files(self):
        header = " time v(out) i(v1)\n"
        for text in ["",
                     header,
                     header + "0 1 2\n1 2\n",
                     header + "0 1 2\n1 2 3 4\n",
                     header + "0 1 2\n1 x 3\n",
                     header + "0 1 2\n1 nan 3\n",
                     " 0 1 2\n 1 2 3\n"]:
            write(self.folder.name, "wave.txt", text)
            with self.subTest(text=text), self.assertRaises(MeasureError):
                measure.read_wrdata(self.path, ["time", "v(out)"])

    def test_complex_columns(self):
        # an AC vector comes as two columns of one name
        write(self.folder.name, "wave.txt", " frequency out out\n 1 1 0\n 10 1 -1e-9\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.path, ["frequency", "out"])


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


class Temperature(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, "run.log")

    def test_each_analysis(self):
        write(self.folder.name, "run.log",
              "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
        self.assertEqual(measure.analysis_temperatures(self.path), [27.0, -40.0])

    def test_no_line(self):
        write(self.folder.name, "run.log", "Transient timepoints = 100\n")
        with self.assertRaises(MeasureError):
            measure.analysis_temperatures(self.path)

    def test_garbled(self):
        write(self.folder.name, "run.log", "Doing analysis at TEMP = hot and TNOM = 27\n")
        with self.assertRaises(MeasureError):
            measure.analysis_temperatures(self.path)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.analysis_temperatures(self.path)


class PinCharge(unittest.TestCase):
    time = [k * 1e-7 for k in range(101)]

    def test_steady_current(self):
        # 1 mV across 10 kOhm for 10 us is 1 pC
        pin = [0.199] * 101
        charge = measure.pin_charge(numpy.array(self.time), numpy.array(pin), 0.2, 10e3, 0.0,
                                    0.0, 10e-6)
        self.assertAlmostEqual(charge * 1e12, 1.0, places=6)

    def test_decoupling_gives_charge(self):
        # the pin falls by 2 mV on 100 pF and nothing flows yet: 0.2 pC taken
        pin = [0.2] * 50 + [0.198] * 51
        charge = measure.pin_charge(numpy.array(self.time), numpy.array(pin), 0.2, 1e12, 100e-12,
                                    0.0, 10e-6)
        self.assertAlmostEqual(charge * 1e12, 0.2, places=4)

    def test_sign(self):
        # a pin pushed above its source returns charge
        pin = [0.201] * 101
        charge = measure.pin_charge(numpy.array(self.time), numpy.array(pin), 0.2, 10e3, 0.0,
                                    0.0, 10e-6)
        self.assertLess(charge, 0)

    def test_bad_resistance(self):
        with self.assertRaises(MeasureError):
            measure.pin_charge(numpy.array(self.time), numpy.array([0.2] * 101), 0.2, 0.0, 0.0,
                               0.0, 1e-6)
