import unittest

import helpers  # noqa: F401
from measure import MeasureError, code_transitions, inl_lsb


class CodeTransitionsTest(unittest.TestCase):
    def test_ideal_staircase(self):
        levels = [0.1 * k for k in range(40)]
        codes = [k // 4 for k in range(40)]
        self.assertEqual(code_transitions(levels, codes, 1, 3), [0.4, 0.8, 1.2000000000000002])

    def test_skipped_code_takes_the_next_level(self):
        levels = [0.0, 1.0, 2.0, 3.0]
        codes = [0, 1, 3, 3]
        self.assertEqual(code_transitions(levels, codes, 1, 3), [1.0, 2.0, 2.0])

    def test_never_reached_fails(self):
        with self.assertRaises(MeasureError):
            code_transitions([0.0, 1.0, 2.0], [0, 1, 1], 1, 2)

    def test_falling_or_ragged_sweep_fails(self):
        with self.assertRaises(MeasureError):
            code_transitions([0.0, 2.0, 1.0], [0, 1, 2], 1, 2)
        with self.assertRaises(MeasureError):
            code_transitions([0.0, 1.0], [0, 1, 2], 1, 2)


class InlTest(unittest.TestCase):
    def test_straight_line_is_zero(self):
        self.assertAlmostEqual(inl_lsb([1.0, 2.0, 3.0, 4.0]), 0.0)

    def test_known_bow(self):
        # middle transition 0.5 step above the line through the ends, either sign
        self.assertAlmostEqual(inl_lsb([0.0, 1.5, 2.0]), 0.5)
        self.assertAlmostEqual(inl_lsb([0.0, 0.5, 2.0]), 0.5)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(inl_lsb([0.0, 1.25, 2.0, 2.5, 4.0]), 0.5)
        self.assertAlmostEqual(inl_lsb([0.0, 1.5, 2.0, 3.25, 4.0]), 0.5)

    def test_scaled_step_reads_in_its_own_lsb(self):
        self.assertAlmostEqual(inl_lsb([0.0, 3.0, 4.0]), 0.5)

    def test_degenerate_input_fails(self):
        with self.assertRaises(MeasureError):
            inl_lsb([0.0, 1.0])
        with self.assertRaises(MeasureError):
            inl_lsb([2.0, 1.0, 0.0])




class SweepEventsTest(unittest.TestCase):
    def test_levels_pair_with_their_codes(self):
        from cal_bench import sweep
        events = [{"kind": "raw", "chan": 10}, {"kind": "input", "nanovolts": 200000000},
                  {"kind": "code", "code": 0}, {"kind": "input", "nanovolts": 500000000},
                  {"kind": "cross", "chan": 1}, {"kind": "code", "code": 128}]
        self.assertEqual(sweep(events), ([0.2, 0.5], [0, 128]))

    def test_code_without_level_fails(self):
        from cal_bench import sweep
        with self.assertRaises(MeasureError):
            sweep([{"kind": "code", "code": 3}])
        with self.assertRaises(MeasureError):
            sweep([{"kind": "input", "nanovolts": 1}])


if __name__ == "__main__":
    unittest.main()
