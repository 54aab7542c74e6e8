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

# crossings that no measurement may take
BAD_CROSSINGS = {
    "missing": None,
    "garbled": float("nan"),
    "infinite": math.inf,
    "before the release": RELEASE - 3 * PERIOD,
}


def crossing(offset, calibrated, code):
    """Preamp zero crossing of a short ramp at code, for an offset code at the calibrated trim."""
    count = offset * blocks.nominal_share(calibrated) / blocks.nominal_share(code)
    return RELEASE + count * PERIOD


def latch(t_zero):
    """A latch that samples the preamp APERTURE after its edge."""
    return lambda count: RELEASE + count * PERIOD + APERTURE >= t_zero


def located(offset, calibrated):
    """Count of ref_lo's crossing on the locating ramp at the base code."""
    return offset * blocks.nominal_share(calibrated) / blocks.nominal_share(blocks.BASE_TRIM)


class LocateTest(unittest.TestCase):
    def test_locating_ramp_holds_every_accepted_offset(self):
        # 32 x 1.357 / 1.001 = 43.4 counts at the base code, span to 46, ramp of 50
        self.assertEqual(blocks.locate_counts(), 50)
        self.assertLess(located(32, 254), blocks.locate_counts() - 4)
        self.assertGreater(located(4, 1), 2)

    def test_located_count(self):
        self.assertAlmostEqual(blocks.located_count(RELEASE + 15.5 * PERIOD, RELEASE), 15.5)
        self.assertAlmostEqual(blocks.located_count(RELEASE + 43.0 * PERIOD, RELEASE), 43.0)

    def test_failures(self):
        cases = dict(BAD_CROSSINGS, **{"after the ramp": RELEASE + 51 * PERIOD})
        for name, t_zero in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                blocks.located_count(t_zero, RELEASE)

    def test_schedule_is_one_unclocked_ramp_on_ref_lo(self):
        schedule, stop_ns = blocks.locate_schedule()
        self.assertEqual(len(schedule.marks), 1)
        mark = schedule.marks[0]
        self.assertEqual((mark["cell"], mark["trim"], mark["counts"]), (blocks.REF_LO, blocks.BASE_TRIM, 50))
        self.assertIsNone(mark["clocked"])
        self.assertEqual(schedule.clock_edges, [])
        self.assertGreater(stop_ns, edge_ns(mark["end"]))


class WindowTest(unittest.TestCase):
    def test_known_windows(self):
        windows = blocks.clocked_windows(15.0)
        # 15 counts at the base code; 15 x 1.0014 / 0.6391 = 23.5 at code 0, the widest
        self.assertEqual((windows[0x00][0], windows[0x00][-1]), (18, 29))
        self.assertEqual((windows[0x80][0], windows[0x80][-1]), (10, 21))
        self.assertEqual(sorted(windows), sorted(blocks.SHORT_TRIMS))
        self.assertEqual({len(window) for window in windows.values()}, {12})

    def test_every_accepted_offset_is_read(self):
        for offset in blocks.ACCEPTED_OFFSETS:
            for calibrated in (1, 128, 254):
                windows = blocks.clocked_windows(located(offset, calibrated))
                for code in blocks.SHORT_TRIMS:
                    with self.subTest(offset=offset, calibrated=calibrated, code=code):
                        t_zero = crossing(offset, calibrated, code)
                        low, high = blocks.decision_bound(t_zero, RELEASE, windows[code], latch(t_zero))
                        self.assertLessEqual(low, APERTURE)
                        self.assertGreater(high, APERTURE)
                        self.assertAlmostEqual(high - low, PERIOD)

    def test_slope_off_nominal_either_way(self):
        # the true slope ratio of a short code 8 % off the nominal one, both ways
        for offset in blocks.ACCEPTED_OFFSETS:
            windows = blocks.clocked_windows(located(offset, 128))
            for code in (0x00, 0xC0, 0x81):
                for error in (0.92, 1.08):
                    with self.subTest(offset=offset, code=code, error=error):
                        count = offset * blocks.nominal_share(128) / (blocks.nominal_share(code) * error)
                        t_zero = RELEASE + count * PERIOD
                        self.assertIsNotNone(blocks.decision_bound(t_zero, RELEASE, windows[code],
                                                                   latch(t_zero)))

    def test_short_ramps_run_past_their_windows(self):
        for count in (3.0, 15.0, 43.0):
            windows = blocks.clocked_windows(count)
            schedule, _ = blocks.block_schedule(windows)
            clocked = [mark for mark in schedule.marks if mark["clocked"]]
            self.assertEqual(sorted(mark["trim"] for mark in clocked), sorted(blocks.SHORT_TRIMS))
            for mark in clocked:
                with self.subTest(count=count, code=mark["trim"]):
                    self.assertEqual(mark["clocked"], windows[mark["trim"]])
                    self.assertLess(mark["clocked"][-1], mark["counts"])
        self.assertEqual(blocks.short_counts(blocks.clocked_windows(15.0)), 60)
        self.assertGreater(blocks.short_counts(blocks.clocked_windows(43.0)), 60)

    def test_fewer_clocked_counts_than_one_span(self):
        windows = blocks.clocked_windows(15.0)
        clocked = sum(len(window) for window in windows.values())
        self.assertLess(clocked, 0.25 * len(blocks.SHORT_TRIMS) * len(blocks.clocked_span()))

    def test_non_positive_count_fails(self):
        for count in (0.0, -4.0, float("nan")):
            with self.subTest(count=count), self.assertRaises(MeasureError):
                blocks.clocked_windows(count)


class WindowMarginTest(unittest.TestCase):
    def test_known_margins(self):
        t_zero = RELEASE + 15.5 * PERIOD
        self.assertEqual(blocks.window_margin(t_zero, RELEASE, range(10, 21)), 5)
        self.assertEqual(blocks.window_margin(t_zero, RELEASE, range(12, 21)), 3)
        self.assertEqual(blocks.window_margin(t_zero, RELEASE, range(10, 18)), 2)

    def test_crossing_outside_the_window_fails(self):
        with self.assertRaises(MeasureError):
            blocks.window_margin(RELEASE + 25.5 * PERIOD, RELEASE, range(10, 21))


class ReadWindowTest(unittest.TestCase):
    def test_placed_around_the_crossing(self):
        counts = blocks.read_window(RELEASE + 20.5 * PERIOD, RELEASE, range(1, 47))
        self.assertEqual((counts[0], counts[-1]), (18, 23))

    def test_clipped_to_the_span(self):
        counts = blocks.read_window(RELEASE + 2.2 * PERIOD, RELEASE, range(1, 47))
        self.assertEqual((counts[0], counts[-1]), (1, 5))

    def test_failures(self):
        cases = dict(BAD_CROSSINGS, **{"too early for the span": RELEASE + 1.5 * PERIOD,
                                       "after the span": RELEASE + 46.5 * PERIOD})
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
