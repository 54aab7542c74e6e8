import os
import tempfile
import unittest

import numpy

from helpers import write

import capture_bench
import top_deck
from measure import LSB, MeasureError, falling_edge, pin_error_lsb
from schedule import RELEASE_NS

TIME = numpy.linspace(0, 20e-6, 20001)
SAMPLE = 3.0e-6


def wr_wave(fall=SAMPLE, high=1.8):
    return numpy.where(TIME < fall, high, 0.0)


class PinErrorTest(unittest.TestCase):
    def test_sign(self):
        pin = numpy.full_like(TIME, 0.2 + LSB)
        self.assertAlmostEqual(pin_error_lsb(TIME, pin, 0.2, SAMPLE), 1.0)
        self.assertAlmostEqual(pin_error_lsb(TIME, pin - 2 * LSB, 0.2, SAMPLE), -1.0)

    def test_falling_edge_at_half_level(self):
        ramp = numpy.clip(1.65 - (TIME - SAMPLE) / 1e-9 * 1.65, 0, 1.65)
        self.assertAlmostEqual(falling_edge(TIME, ramp, 1e-6), SAMPLE + 0.5e-9, delta=1e-12)

    def test_edge_needs_a_high_node(self):
        with self.assertRaises(MeasureError):
            falling_edge(TIME, numpy.zeros_like(TIME), 1e-6)

    def test_no_fall_fails(self):
        with self.assertRaises(MeasureError):
            falling_edge(TIME, numpy.full_like(TIME, 1.8), 1e-6)


class PinFiguresTest(unittest.TestCase):
    def pins(self, low_error, high_error, settle_at=None):
        """Both pins off their sources by some LSB; settled only from settle_at, if given."""
        low = numpy.full_like(TIME, 0.2 + low_error * LSB)
        high = numpy.full_like(TIME, 0.8 + high_error * LSB)
        if settle_at is not None:
            low[TIME >= settle_at] = 0.2
            high[TIME >= settle_at] = 0.8
        return low, high

    def test_known_answer(self):
        low, high = self.pins(0.5, -2.0)
        figures = capture_bench.pin_figures(TIME, wr_wave(), low, high, 1e-6)
        self.assertAlmostEqual(figures["ref_lo_pin_err_lsb"], 0.5, places=6)
        self.assertAlmostEqual(figures["ref_hi_pin_err_lsb"], -2.0, places=6)
        self.assertAlmostEqual(figures["pin_err_lsb"], 2.0, places=6)

    def test_larger_either_order(self):
        for errors in ((3.0, 0.25), (0.25, -3.0)):
            with self.subTest(errors=errors):
                figures = capture_bench.pin_figures(TIME, wr_wave(), *self.pins(*errors), 1e-6)
                self.assertAlmostEqual(figures["pin_err_lsb"], 3.0, places=6)

    def test_taken_at_the_sample_not_later(self):
        # settled after the sampling edge: the error at the edge counts
        low, high = self.pins(0.0, -40.0, settle_at=SAMPLE + 1e-6)
        figures = capture_bench.pin_figures(TIME, wr_wave(), low, high, 1e-6)
        self.assertAlmostEqual(figures["pin_err_lsb"], 40.0, places=6)

    def test_no_sample_fails(self):
        with self.assertRaises(MeasureError):
            capture_bench.pin_figures(TIME, wr_wave(fall=30e-6), *self.pins(0, 0), 1e-6)


def code_events(codes, raws):
    return ([{"kind": "code", "chan": k, "code": c, "trim": 90, "offset": 13,
              "time_ns": RELEASE_NS + 1000 * (n + 1)} for n, (k, c) in enumerate(codes.items())]
            + [{"kind": "raw", "chan": k, "raw": r, "trim": 90, "time_ns": RELEASE_NS + 1000 * (n + 1) - 20}
               for n, (k, r) in enumerate(raws.items())])


CODES = {0: 256, 1: 129, 10: 0, 11: 256}
RAWS = {0: 269, 1: 142, 10: 13, 11: 269}


class ConversionsTest(unittest.TestCase):
    def test_codes_and_errors(self):
        codes, raws = capture_bench.conversions(code_events(CODES, RAWS), 0xc03)
        figures = capture_bench.code_figures(codes, 0xc03)
        self.assertEqual(raws[10]["raw"], 13)
        self.assertAlmostEqual(figures["err_mid_lsb"], 1.0)
        self.assertAlmostEqual(figures["err_max_lsb"], 1.0)
        self.assertAlmostEqual(figures["err_rails_lsb"], 1.0)

    def test_missing_cell_fails(self):
        for codes, raws in (({0: 256, 1: 128, 10: 0}, RAWS), (CODES, {0: 269, 1: 141, 11: 269})):
            with self.subTest(codes=codes, raws=raws), self.assertRaises(MeasureError):
                capture_bench.conversions(code_events(codes, raws), 0xc03)


class RampReleaseTest(unittest.TestCase):
    def test_known_release(self):
        # 269 counts and the reporting edge: 270 periods before the event
        self.assertAlmostEqual(capture_bench.ramp_release({"time_ns": 7865.109, "raw": 269}), 2465.109e-9,
                               delta=1e-15)
        self.assertAlmostEqual(capture_bench.ramp_release({"time_ns": 7865.109, "raw": 0}), 7845.109e-9,
                               delta=1e-15)


class CaptureFiguresTest(unittest.TestCase):
    """capture_figures measures each figure on its own."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        netlist = os.path.join(self.folder.name, "cells.spice")
        write(self.folder.name, "cells.spice", ".subckt mr_cell in bus\n.ends\n")
        self.environment = dict(os.environ)
        os.environ["SIGNOFF_NETLIST"] = netlist
        self.addCleanup(self.restore)

    def restore(self):
        os.environ.clear()
        os.environ.update(self.environment)

    def write_capture(self, ramp, skip=()):
        release = RELEASE_NS * 1e-9
        columns = {"time": TIME, "v(xtop.ramp)": ramp, "v(xtop.vbuf)": numpy.full_like(TIME, 0.4),
                   "v(xtop.bus)": numpy.full_like(TIME, 0.3995), "v(vref_lo)": numpy.full_like(TIME, 0.2),
                   "v(vref_hi)": numpy.full_like(TIME, 0.8 - 0.5 * LSB),
                   "v(xtop.wr_a)": wr_wave(fall=release + 1.1e-6), "i(vdda)": numpy.full_like(TIME, -240e-6),
                   "ibias": numpy.where(TIME < release + 0.1e-6, 0.0, 10e-6)}
        columns.update({f"v({top_deck.storage_node(k)})": numpy.full_like(TIME, level)
                        for k, level in enumerate(top_deck.CAPTURE_INPUTS[:10])})
        names = [name for name in columns if name not in skip]
        rows = numpy.column_stack([columns[name] for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows)
        write(self.folder.name, "capture.txt", text + "\n")

    def figures(self, ramp, skip=()):
        self.write_capture(ramp, skip)
        events = code_events(CODES, RAWS) + [{"kind": "wr_fall", "time_ns": RELEASE_NS + 1100}]
        codes, raws = capture_bench.conversions(events, 0xc03)
        return capture_bench.capture_figures(self.folder.name, events, codes, raws, 90, 13,
                                             top_deck.PLAIN_REFERENCE)

    def test_failed_ramp_leaves_the_rest(self):
        figures, failed = self.figures(numpy.full_like(TIME, 0.2))
        self.assertIn("ramp_wake", failed)
        self.assertNotIn("ramp_wake_err_pct", figures)
        self.assertAlmostEqual(figures["pin_err_lsb"], 0.5, places=6)
        self.assertAlmostEqual(figures["ref_hi_pin_err_lsb"], -0.5, places=6)
        self.assertEqual(figures["cells_sampled"], 10)
        self.assertAlmostEqual(figures["iavdd_ua"], 240.0)
        self.assertAlmostEqual(figures["buffer_offset_lo_uv"], 500.0, places=3)
        self.assertEqual(figures["trim_held"], 1)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            self.figures(numpy.full_like(TIME, 0.2), skip=("v(xtop.wr_a)",))

    def wake_figures(self, first_slope, last_slope):
        """A ramp that rises past 0.25 V on the copy during the wake, then a first
        ramp released at 3 us and a last one at 11 us, each 100 counts to its report."""
        ramp = numpy.full_like(TIME, 0.2)
        ramp[(TIME > 1.1e-6) & (TIME < 1.4e-6)] = 0.34
        for start, slope in ((3e-6, first_slope), (11e-6, last_slope)):
            inside = (TIME >= start) & (TIME < start + 6e-6)
            ramp[inside] = 0.2 + slope * (TIME[inside] - start)
        self.write_capture(ramp)
        reports = {0: 3000.0, 1: 9000.0, 10: 9500.0, 11: 11000.0}
        events = [{"kind": "wr_fall", "time_ns": RELEASE_NS + 1100}]
        for chan, release_ns in reports.items():
            events.append({"kind": "raw", "chan": chan, "raw": 100, "trim": 90, "time_ns": release_ns + 2020})
            events.append({"kind": "code", "chan": chan, "code": 87, "trim": 90, "offset": 13,
                           "time_ns": release_ns + 2040})
        codes, raws = capture_bench.conversions(events, 0xc03)
        return capture_bench.capture_figures(self.folder.name, events, codes, raws, 90, 13,
                                             top_deck.PLAIN_REFERENCE)

    def test_ramp_wake_from_the_first_release(self):
        figures, failed = self.wake_figures(0.117e6, 0.117e6)
        self.assertNotIn("ramp_wake", failed)
        self.assertAlmostEqual(figures["ramp_wake_err_pct"], 0.0, delta=0.02)

    def test_ramp_wake_sign(self):
        steeper, _ = self.wake_figures(1.01 * 0.117e6, 0.117e6)
        slower, _ = self.wake_figures(0.117e6, 1.01 * 0.117e6)
        self.assertAlmostEqual(steeper["ramp_wake_err_pct"], 1.0, delta=0.05)
        self.assertAlmostEqual(slower["ramp_wake_err_pct"], -1.0, delta=0.05)


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.environment = dict(os.environ)
        self.addCleanup(lambda: (os.environ.clear(), os.environ.update(self.environment)))
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        write(self.folder.name, "cells.spice", ".subckt mr_cell in bus\n.ends\n")
        os.environ["SIGNOFF_NETLIST"] = os.path.join(self.folder.name, "cells.spice")

    def test_reference_source(self):
        plain = top_deck.reference_values()
        self.assertEqual(plain["reference_ohm"], "1000")
        self.assertTrue(plain["decoupling_lo"].startswith("*"))
        drift = top_deck.reference_values(capture_bench.DRIFT_SOURCE)
        self.assertEqual(drift["reference_ohm"], "10000")
        self.assertEqual(drift["decoupling_hi"], "c_vref_hi vref_hi 0 1e-10")

    def test_bad_reference_fails(self):
        for reference in (top_deck.ReferenceSource(0, 0), top_deck.ReferenceSource(1e3, -1e-12)):
            with self.subTest(reference=reference), self.assertRaises(top_deck.DeckError):
                top_deck.reference_values(reference)

    def test_held_levels(self):
        lines = top_deck.held_levels().splitlines()
        self.assertEqual(len(lines), 13)
        self.assertIn(".ic v(xtop.xcore.xc11.s)=0.8", lines)
        self.assertIn(".ic v(xtop.xcore.xc10.s)=0.2", lines)
        self.assertIn(".ic v(xtop.bus)=0.2", lines)
        with self.assertRaises(top_deck.DeckError):
            top_deck.held_levels([0.5] * 11)

    def deck(self, name):
        with open(os.path.join(top_deck.BENCHES, name)) as handle:
            return handle.read()

    def test_latch_enable_pin_and_driver(self):
        for name, driver in (("blocks.sp", "len_o"), ("capture.sp", "go_o")):
            with self.subTest(deck=name):
                text = self.deck(name).replace("\n+", " ")
                pins = next(line for line in text.splitlines() if line.startswith("xtop ")).split()
                self.assertEqual(pins[pins.index("go_i") + 1], "len_i")
                self.assertEqual(len(pins), 2 + 43)
                self.assertIn(f"r_len {driver} len_i 500", text)

    def test_pins_match_the_subcircuit(self):
        with open(os.path.join(top_deck.ROOT, "spice", "mr_top.sp")) as handle:
            header = next(line for line in handle if line.startswith(".subckt mr_top"))
        for name in ("blocks.sp", "capture.sp"):
            text = self.deck(name).replace("\n+", " ")
            pins = next(line for line in text.splitlines() if line.startswith("xtop ")).split()
            self.assertEqual(len(header.split()) - 2, len(pins) - 2)
        self.assertEqual(header.split()[header.split().index("go") + 1], "len")

    def test_decks_hold_the_model_levels(self):
        for name in ("blocks.sp", "capture.sp"):
            self.assertEqual(top_deck.deck_levels(self.deck(name)), top_deck.CAPTURE_INPUTS)

    def fill_values(self, **changes):
        values = {"includes": "* none", "options": top_deck.OPTIONS, "clock": "0", "schedule": "* none",
                  "probes": "v(cmp)", "stop_ns": "100", "name": "blocks", **top_deck.reference_values()}
        values.update(changes)
        return values

    def test_fill_sets_every_value(self):
        path = os.path.join(self.folder.name, "blocks.sp")
        top_deck.fill("blocks.sp", self.fill_values(stop_ns="123.000"), path)
        with open(path) as handle:
            text = handle.read()
        self.assertIn("tran 0.5n 123.000n 0 5n", text)
        self.assertIn("r_vref_hi vref_hi_src vref_hi 1000", text)
        self.assertNotIn("$", text)

    def test_fill_fails_on_a_missing_or_unused_value(self):
        path = os.path.join(self.folder.name, "blocks.sp")
        values = self.fill_values()
        del values["clock"]
        with self.assertRaises(top_deck.DeckError):
            top_deck.fill("blocks.sp", values, path)
        with self.assertRaises(top_deck.DeckError):
            top_deck.fill("blocks.sp", self.fill_values(extra="1"), path)

    def test_levels_that_differ_fail(self):
        text = self.deck("blocks.sp")
        write(self.folder.name, "moved.sp", text.replace("v_in1 in1_src 0 0.5", "v_in1 in1_src 0 0.55"))
        with self.assertRaises(top_deck.DeckError):
            top_deck.fill("moved.sp", self.fill_values(), os.path.join(self.folder.name, "out.sp"),
                          benches=self.folder.name)
        with self.assertRaises(top_deck.DeckError):
            top_deck.deck_levels(text.replace("v_vref_hi vref_hi_src 0 0.8\n", ""))
        with self.assertRaises(top_deck.DeckError):
            top_deck.deck_levels(text.replace("v_in1 in1_src 0 0.5", "v_in1 in1_src 0 half"))


class BiasCurrentTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def current(self, text):
        write(self.folder.name, "net.spice", text)
        return top_deck.bias_current(os.path.join(self.folder.name, "net.spice"))

    def test_schematic_device(self):
        text = (".subckt mr_bias pd ib_buf ib_comp ib_ramp vdda vssa\n"
                "XM6 ib_comp vn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1\n"
                "XM7 ib_ramp vn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1\n+ mult=1 m=1\n"
                "XR1 vssa vr vssa sky130_fd_pr__res_high_po W=1 L=62\n.ends\n")
        self.assertEqual(self.current(text), "@m.xtop.xbias.xm7.msky130_fd_pr__nfet_01v8[id]")

    def test_extracted_fingers_in_either_order(self):
        text = (".subckt mr_bias pd ib_buf ib_comp ib_ramp vdda vssa\n"
                "X3 ib_ramp vn vssa vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 w=2 l=2\n"
                "X9 vssa vn ib_ramp vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 w=2 l=2\n.ends\n")
        self.assertEqual(self.current(text), "@m.xtop.xbias.x3.msky130_fd_pr__nfet_01v8[id] "
                                             "- @m.xtop.xbias.x9.msky130_fd_pr__nfet_01v8[id]")

    def test_missing_block_or_device_fails(self):
        for text in (".subckt mr_comp a b\n.ends\n",
                     ".subckt mr_bias pd ib_buf ib_comp ib_ramp vdda vssa\n"
                     "XM6 ib_comp vn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=4\n.ends\n",
                     ".subckt mr_bias pd ib_buf ib_comp ib_ramp vdda vssa\n"
                     "XM7 ib_ramp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4\n.ends\n"):
            with self.subTest(text=text), self.assertRaises(top_deck.DeckError):
                self.current(text)


if __name__ == "__main__":
    unittest.main()
