import unittest

import numpy

import helpers  # noqa: F401
import blocks
from capture_bench import codes_to_measure, drift_temperature, first_by_cell
from measure import MeasureError


class RampFitTest(unittest.TestCase):
    def setUp(self):
        self.time = numpy.linspace(30e-9, 5e-6, 400)

    def test_known_shape_comes_back(self):
        level = 0.177 + blocks.ramp_shape(self.time, 1.0e5, 25e-9, 1.0e-6, 0.03)
        start, slope, lag, tau, bend = blocks.fit_ramp(self.time, level)
        self.assertAlmostEqual(start, 0.177, places=5)
        self.assertAlmostEqual(slope / 1.0e5, 1.0, places=3)
        self.assertAlmostEqual(lag / 25e-9, 1.0, places=1)

    def test_scale_with_known_shape(self):
        level = 0.2 + blocks.ramp_shape(self.time, 0.8e5, 25e-9, 1.0e-6, 0.03)
        start, slope = blocks.fit_ramp_scale(self.time, level, 25e-9, 1.0e-6, 0.03)
        self.assertAlmostEqual(start, 0.2, places=6)
        self.assertAlmostEqual(slope / 0.8e5, 1.0, places=6)

    def test_falling_ramp_fails(self):
        with self.assertRaises(MeasureError):
            blocks.fit_ramp(self.time, 0.8 - 1e5 * self.time)

    def test_ramp_time_inverts_the_shape(self):
        t = blocks.ramp_time(0.18, 1e5, 25e-9, 1e-6, 0.03, 0.5)
        self.assertAlmostEqual(0.18 + blocks.ramp_shape(t, 1e5, 25e-9, 1e-6, 0.03), 0.5, places=9)


class SlopeTableTest(unittest.TestCase):
    def test_binary_weights(self):
        # each lower bit adds its weight to the base code's current
        ratio = {0x00: 0.5, **{0x80 | (1 << bit): 1 + (1 << bit) / 128 for bit in range(7)}}
        slopes = blocks.superposed_slopes(128.0, ratio)
        self.assertAlmostEqual(slopes[0], 64.0)
        self.assertAlmostEqual(slopes[0x80], 128.0)
        self.assertAlmostEqual(slopes[0xff], 128.0 + 127.0)
        self.assertAlmostEqual(slopes[0x7f], 64.0 + 127.0)

    def test_measured_codes_replace_and_scale_their_neighbours(self):
        parameters = [("ramp_start", 0.18)] + [(f"ramp_slope_{c}", 100.0 + c) for c in range(256)]
        updated, error = blocks.apply_slopes(parameters, {10: 110.0 * 1.01, 200: 300.0 * 0.98})
        values = dict(updated)
        self.assertAlmostEqual(values["ramp_slope_10"], 111.1)
        self.assertAlmostEqual(values["ramp_slope_11"], 111.0 * 1.01)
        self.assertAlmostEqual(values["ramp_slope_250"], 350.0 * 0.98)
        self.assertAlmostEqual(error, 2.0)
        self.assertEqual(values["ramp_start"], 0.18)


class LatchApertureTest(unittest.TestCase):
    def test_intersection_of_intervals(self):
        delay, width, misses = blocks.latch_aperture([(8e-9, 28e-9), (2e-9, 12e-9), (9e-9, 29e-9)])
        self.assertAlmostEqual(delay, 10.5e-9, delta=0.1e-9)
        self.assertAlmostEqual(width, 3e-9, delta=0.1e-9)
        self.assertEqual(misses, 0)

    def test_outlier_is_counted_in_either_order(self):
        for bounds in ([(8e-9, 28e-9), (-15e-9, -5e-9), (9e-9, 12e-9)],
                       [(9e-9, 12e-9), (-15e-9, -5e-9), (8e-9, 28e-9)]):
            delay, _, misses = blocks.latch_aperture(bounds)
            self.assertAlmostEqual(delay, 10.5e-9, delta=0.1e-9)
            self.assertEqual(misses, 1)

    def test_no_decision_fails(self):
        with self.assertRaises(MeasureError):
            blocks.latch_aperture([])


class CodesToMeasureTest(unittest.TestCase):
    def event(self, chan, raw, trim, time):
        return {"kind": "raw", "chan": chan, "raw": raw, "trim": trim, "time_ns": time}

    def test_close_spans_final_step_and_neighbours(self):
        events = [self.event(10, 12, 128, 1), self.event(11, 240, 128, 2),
                  self.event(10, 12, 64, 3), self.event(11, 275, 64, 4),
                  self.event(10, 12, 96, 5), self.event(11, 266, 96, 6),
                  self.event(10, 12, 97, 7), self.event(11, 268, 97, 8),
                  {"kind": "release", "time_ns": 9}, self.event(10, 12, 40, 10)]
        needed = codes_to_measure({"trim": 97}, events)
        self.assertEqual(needed, {96, 97, 98})

    def test_end_codes_stay_in_range(self):
        self.assertEqual(codes_to_measure({"trim": 255}, []), {254, 255})


class FirstByCellTest(unittest.TestCase):
    def test_first_event_of_each_cell_after_the_time(self):
        events = [{"kind": "code", "chan": 1, "time_ns": 5, "code": 9},
                  {"kind": "code", "chan": 1, "time_ns": 20, "code": 128},
                  {"kind": "raw", "chan": 1, "time_ns": 21, "raw": 140},
                  {"kind": "code", "chan": 1, "time_ns": 30, "code": 127},
                  {"kind": "code", "chan": 10, "time_ns": 40, "code": 0}]
        codes = first_by_cell(events, "code", 10)
        self.assertEqual({k: e["code"] for k, e in codes.items()}, {1: 128, 10: 0})
        self.assertEqual(first_by_cell(events, "raw", 10)[1]["raw"], 140)


class StepSpreadTest(unittest.TestCase):
    def test_even_steps(self):
        low, high = blocks.step_spread([1.0 + 0.01 * k for k in range(256)])
        self.assertAlmostEqual(low, 1.0)
        self.assertAlmostEqual(high, 1.0)

    def test_uneven_steps_either_order(self):
        # steps 1 and 3, mean 2
        self.assertEqual(blocks.step_spread([0.0, 1.0, 4.0]), (0.5, 1.5))
        self.assertEqual(blocks.step_spread([0.0, 3.0, 4.0]), (0.5, 1.5))

    def test_falling_step_is_negative(self):
        low, _ = blocks.step_spread([0.0, 2.0, 1.0, 3.0])
        self.assertAlmostEqual(low, -1.0)

    def test_falling_range_fails(self):
        with self.assertRaises(MeasureError):
            blocks.step_spread([3.0, 2.0, 1.0])

    def test_too_short_fails(self):
        with self.assertRaises(MeasureError):
            blocks.step_spread([1.0, 2.0])


class DriftTemperatureTest(unittest.TestCase):
    def test_other_end_of_the_range(self):
        self.assertEqual(drift_temperature(27.0), 85.0)
        self.assertEqual(drift_temperature(-40.0), 85.0)
        self.assertEqual(drift_temperature(85.0), -40.0)


if __name__ == "__main__":
    unittest.main()
