import math
import unittest

import helpers  # noqa: F401
import blocks
from measure import MeasureError
from schedule import Schedule, convert
from top_deck import DeckError, edge_ns

PERIOD = 20e-9
RELEASE = 2e-6
APERTURE = 10e-9


def crossing(offset, calibrated, code):
    """Preamp zero crossing of a short ramp at code, for an offset code at the calibrated trim."""
    count = offset * blocks.nominal_share(calibrated) / blocks.nominal_share(code)
    return RELEASE + count * PERIOD


def latch(t_zero):
    """A latch that samples the preamp APERTURE after its edge."""
    return lambda count: RELEASE + count * PERIOD + APERTURE >= t_zero


class SpanTest(unittest.TestCase):
    def test_every_accepted_offset_is_read(self):
        span = blocks.clocked_span()
        for code in blocks.SHORT_TRIMS:
            for offset in blocks.ACCEPTED_OFFSETS:
                for calibrated in (1, 128, 254):
                    with self.subTest(code=code, offset=offset, calibrated=calibrated):
                        t_zero = crossing(offset, calibrated, code)
                        counts = blocks.read_window(t_zero, RELEASE, span)
                        self.assertGreaterEqual(counts[0], span[0])
                        self.assertLessEqual(counts[-1], span[-1])
                        self.assertLess(counts[0], (t_zero - RELEASE) / PERIOD)

    def test_known_spans(self):
        # 32 x 1.357 / 1.001 = 43.4 counts at the base code, 67.9 at code 0
        self.assertEqual((blocks.clocked_span([0x80])[0], blocks.clocked_span([0x80])[-1]), (1, 46))
        self.assertEqual((blocks.clocked_span([0x00])[0], blocks.clocked_span([0x00])[-1]), (2, 70))
        self.assertEqual((blocks.clocked_span()[0], blocks.clocked_span()[-1]), (1, 70))
        self.assertEqual(blocks.short_counts(), 74)

    def test_one_span_for_every_short_ramp(self):
        schedule, _ = blocks.block_schedule()
        clocked = [mark for mark in schedule.marks if mark["clocked"]]
        self.assertEqual(sorted(mark["trim"] for mark in clocked), sorted(blocks.SHORT_TRIMS))
        for mark in clocked:
            self.assertEqual(mark["clocked"], blocks.clocked_span())
            self.assertLess(mark["clocked"][-1], mark["counts"])


class ReadWindowTest(unittest.TestCase):
    def test_placed_around_the_crossing(self):
        counts = blocks.read_window(RELEASE + 20.5 * PERIOD, RELEASE, range(1, 47))
        self.assertEqual((counts[0], counts[-1]), (18, 23))

    def test_clipped_to_the_span(self):
        counts = blocks.read_window(RELEASE + 2.2 * PERIOD, RELEASE, range(1, 47))
        self.assertEqual((counts[0], counts[-1]), (1, 5))

    def test_failures(self):
        cases = {
            "missing": None,
            "garbled": float("nan"),
            "infinite": math.inf,
            "before the release": RELEASE - 3 * PERIOD,
            "too early for the span": RELEASE + 1.5 * PERIOD,
            "after the span": RELEASE + 46.5 * PERIOD,
        }
        for name, t_zero in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                blocks.read_window(t_zero, RELEASE, range(1, 47))


class DecisionBoundTest(unittest.TestCase):
    def test_offsets_at_each_end(self):
        for offset in blocks.ACCEPTED_OFFSETS:
            for code in (0x00, 0x80, 0xC0):
                for calibrated in (1, 254):
                    with self.subTest(offset=offset, code=code, calibrated=calibrated):
                        t_zero = crossing(offset, calibrated, code)
                        low, high = blocks.decision_bound(t_zero, RELEASE, blocks.clocked_span(),
                                                          latch(t_zero))
                        self.assertLessEqual(low, APERTURE)
                        self.assertGreater(high, APERTURE)
                        self.assertAlmostEqual(high - low, PERIOD)

    def test_aperture_from_nine_phases(self):
        bounds = []
        for number in range(9):
            t_zero = RELEASE + (20 + number / 9) * PERIOD
            bounds.append(blocks.decision_bound(t_zero, RELEASE, range(1, 47), latch(t_zero)))
        delay, width, misses = blocks.latch_aperture(bounds)
        self.assertAlmostEqual(delay, APERTURE, delta=1.5e-9)
        self.assertLess(width, 3e-9)
        self.assertEqual(misses, 0)

    def test_early_or_missing_decision_bounds_nothing(self):
        t_zero = RELEASE + 20.5 * PERIOD
        self.assertIsNone(blocks.decision_bound(t_zero, RELEASE, range(1, 47), lambda count: True))
        self.assertIsNone(blocks.decision_bound(t_zero, RELEASE, range(1, 47), lambda count: False))

    def test_decision_outside_the_span_fails(self):
        t_zero = RELEASE + 50.5 * PERIOD
        with self.assertRaises(MeasureError):
            blocks.decision_bound(t_zero, RELEASE, range(1, 47), latch(t_zero))


class OffsetReachTest(unittest.TestCase):
    def nominal(self):
        return [blocks.nominal_share(code) for code in range(256)]

    def test_nominal_table_reaches_every_accepted_offset(self):
        low, high = blocks.offset_reach(self.nominal())
        self.assertLessEqual(low, blocks.ACCEPTED_OFFSETS[0])
        self.assertGreaterEqual(high, blocks.ACCEPTED_OFFSETS[1])
        # 70 counts at code 0 (0.64) over the fastest plausible trim (1.355)
        self.assertAlmostEqual(high, 70 * blocks.nominal_share(0) / blocks.nominal_share(254), delta=0.5)

    def test_wider_trim_range_shrinks_the_reach(self):
        slopes = [0.5 + code / 255 for code in range(256)]
        low, high = blocks.offset_reach(slopes)
        self.assertLess(high, blocks.offset_reach(self.nominal())[1])
        self.assertGreater(low, blocks.offset_reach(self.nominal())[0])

    def test_one_slow_short_code_either_way(self):
        for code in (0x00, 0xC0):
            slopes = self.nominal()
            slopes[code] *= 0.5
            with self.subTest(code=code):
                _, high = blocks.offset_reach(slopes)
                expected = blocks.clocked_span()[-1] * slopes[code] / max(slopes[1:255])
                self.assertAlmostEqual(high, expected)

    def test_non_positive_slope_fails(self):
        slopes = self.nominal()
        slopes[7] = 0.0
        with self.assertRaises(MeasureError):
            blocks.offset_reach(slopes)


class LatchEnableTest(unittest.TestCase):
    def test_enable_brackets_the_clocked_edges(self):
        schedule = Schedule()
        release, _ = convert(schedule, 100, 10, 60, clocked=range(3, 40))
        changes = schedule.levels["len"]
        self.assertEqual(changes[1], (edge_ns(release + 3) - 5.0, 1))
        self.assertEqual(changes[2], (edge_ns(release + 39) + 15.0, 0))
        self.assertIn("{vddd}", schedule.pwl("len"))

    def test_unclocked_ramp_leaves_it_low(self):
        schedule = Schedule()
        convert(schedule, 100, 0, 340)
        self.assertEqual(schedule.levels["len"], [(0.0, 0)])

    def test_bad_spans_fail(self):
        for clocked in ([3, 4, 6], range(0, 10), range(3, 61)):
            with self.subTest(clocked=clocked), self.assertRaises(DeckError):
                convert(Schedule(), 100, 10, 60, clocked=clocked)


if __name__ == "__main__":
    unittest.main()
