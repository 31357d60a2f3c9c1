"""Trim routine bench on transistors: timing, deck and log reading"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim_tx  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

ROUTINE_TEXT = """module trim_routine #(
    parameter int DAC_BITS = 16,
    parameter real DAC_FULL_V = 2.0,
    parameter real SETTLE_NS = 100.0e3,
    parameter real COMPARE_NS = 1.0e3,
    parameter real TARGET_V = 1.2
) ();
"""
TOP_TEXT = "  localparam real START_NS = 200.0e3;\n"

PASSED = ("trim_routine: part 1 code 16 exact 16.1645 first 1.161959 second 1.238926 "
          "verify 1.199222 V error -0.0649%")
GRID = [
    ("v3_i0m", 1.2017), ("v3_i4.5m", 1.19911), ("v3_i20m", 1.19646),
    ("v3.3_i0m", 1.20176), ("v3.3_i4.5m", 1.19921), ("v3.3_i20m", 1.19662),
    ("v3.6_i0m", 1.20182), ("v3.6_i4.5m", 1.19931), ("v3.6_i20m", 1.19676),
]


def log_of(routine=PASSED, done="trim_tx_done 0.000548002", grid=GRID):
    lines = ["Circuit: * jerboa-rail trim routine through d_cosim", routine, done]
    lines += [f"trim_point {name} {value}" for name, value in grid]
    return "\n".join(line for line in lines if line is not None) + "\n"


def dac_level(dac, bits, full_v, resistors):
    """Voltage of the joined node for a DAC word, from the bits' conductances."""
    conductance = [1 / ohms for ohms in resistors]
    driven = sum(g for shift, g in enumerate(conductance) if dac >> (bits - 1 - shift) & 1)
    return full_v * driven / sum(conductance)


class TimingTest(unittest.TestCase):
    def test_known_timing(self):
        print("trim_tx: timing read from the sources and the routine's end")
        timing = trim_tx.routine_timing(ROUTINE_TEXT, TOP_TEXT)
        self.assertEqual(timing, {"start_ns": 200e3, "settle_ns": 100e3, "compare_ns": 1e3,
                                  "dac_bits": 16, "dac_full_v": 2.0})
        # 200 us, then three readings of 100 us settling and 16 comparisons of 1 us
        self.assertAlmostEqual(trim_tx.routine_end(timing), 548e-6, places=12)

    def test_project_sources(self):
        print("trim_tx: the project's routine and top parse")
        with open(os.path.join(ROOT, trim_tx.ROUTINE)) as handle:
            routine_text = handle.read()
        with open(os.path.join(ROOT, trim_tx.TOP)) as handle:
            top_text = handle.read()
        timing = trim_tx.routine_timing(routine_text, top_text)
        self.assertGreater(trim_tx.routine_end(timing), timing["start_ns"] * 1e-9)

    def test_missing_or_garbled_parameter(self):
        print("trim_tx: a missing, repeated or garbled parameter must fail")
        with self.assertRaises(trim_tx.TxError):
            trim_tx.routine_timing(ROUTINE_TEXT, "  localparam real START = 200.0e3;\n")
        with self.assertRaises(trim_tx.TxError):
            trim_tx.routine_timing(ROUTINE_TEXT, TOP_TEXT + TOP_TEXT)
        with self.assertRaises(trim_tx.TxError):
            trim_tx.routine_timing(ROUTINE_TEXT.replace("100.0e3", "1x0e3"), TOP_TEXT)
        with self.assertRaises(trim_tx.TxError):
            trim_tx.routine_timing(ROUTINE_TEXT.replace("= 16", "= 16.5"), TOP_TEXT)
        with self.assertRaises(trim_tx.TxError):
            trim_tx.routine_timing(ROUTINE_TEXT.replace("1.0e3", "-1.0e3"), TOP_TEXT)


class DeckTest(unittest.TestCase):
    def test_dac_levels(self):
        print("trim_tx: the resistor DAC gives full scale times dac / (2**16 - 1)")
        resistors = trim_tx.dac_resistors(16)
        self.assertEqual(resistors[0], 1e3)
        self.assertEqual(resistors[-1], 1e3 * 2 ** 15)
        for dac in (0, 1, 0x8000, 0x7FFF, 0xA5C3, 0xFFFF):
            self.assertAlmostEqual(dac_level(dac, 16, 2.0, resistors), 2.0 * dac / 65535, places=12)

    def test_pwl(self):
        print("trim_tx: PWL of a start and two windows")
        text = trim_tx.pwl([(0.0, 0.0), (1e-4, 3.3)], [3.0, 3.6], 5e-4, hold=1e-4, edge=1e-6)
        self.assertEqual(text, "pwl(0 0 0.0001 3.3 0.0005 3.3 0.000501 3 0.0006 3 0.000601 3.6)")
        with self.assertRaises(trim_tx.TxError):
            trim_tx.pwl([(0.0, 0.0), (6e-4, 3.3)], [3.0], 5e-4)

    def test_binary_named_in_run_folder(self):
        print("trim_tx: d_cosim names the routine without the folder, which ngspice would lowercase")
        timing = trim_tx.routine_timing(ROUTINE_TEXT, TOP_TEXT)
        lines = trim_tx.deck("/root", "header.spice", "cells.spice", "/tmp/tmp.AbCd/run/trim_tx_top", timing)
        model = next(line for line in lines if line.startswith(".model routine"))
        self.assertIn('sim_args=["trim_tx_top"]', model)
        self.assertNotIn("AbCd", model)
        for bad in ("/tmp/run/Trim_Tx_Top", "/tmp/run/"):
            with self.assertRaises(trim_tx.TxError):
                trim_tx.sim_name(bad)

    def test_deck_order(self):
        timing = trim_tx.routine_timing(ROUTINE_TEXT, TOP_TEXT)
        lines = trim_tx.deck("/root", "header.spice", "cells.spice", "/run/trim_tx_top", timing)
        routine = next(line for line in lines if line.startswith("Aroutine"))
        outputs = routine.split("[")[2].split("]")[0].split()
        self.assertEqual(outputs[:6], ["d_trim4", "d_trim3", "d_trim2", "d_trim1", "d_trim0", "d_dac15"])
        self.assertEqual(outputs[-3:], ["d_dac0", "d_done", "d_miss"])
        self.assertEqual(len(outputs), 23)
        self.assertIn("Rdac15 level15 dac_node 1000", lines)
        self.assertIn("Rdac0 level0 dac_node 32768000", lines)
        self.assertIn("tran 1e-06 0.001449 uic", lines)
        measures = [line for line in lines if line.startswith("meas tran vo")]
        self.assertEqual(measures[0], "meas tran vo avg v(vout) from=0.000619 to=0.000649")
        self.assertEqual(len(measures), 9)


class LogTest(unittest.TestCase):
    def test_routine_line(self):
        print("trim_tx: code and verify error from the routine's line")
        self.assertEqual(trim_tx.parse_routine(log_of()), (16, -0.0649))
        line = PASSED.replace("code 16", "code 3").replace("-0.0649", "0.1208")
        self.assertEqual(trim_tx.parse_routine(log_of(routine=line)), (3, 0.1208))

    def test_routine_line_fails(self):
        print("trim_tx: a missing, repeated, garbled or missed routine line must fail")
        bad = [
            log_of(routine=None),
            log_of(routine=PASSED + "\n" + PASSED),
            log_of(routine=PASSED.replace("-0.0649%", "-0.0649")),
            log_of(routine=PASSED.replace("verify 1.199222", "verify 1.1x")),
            log_of(routine=PASSED.replace("-0.0649", "nan")),
            log_of(routine=PASSED.replace("code 16", "code 40")),
            log_of(routine="trim_routine: part 1 miss: code 16 (exact 16.100) reads 1.210000 V, "
                           "error 0.8333% beyond 0.25%"),
            log_of(routine="trim_routine: part 1 miss: no output in range (0.000015 V at code 8, "
                           "0.000015 V at code 24)"),
        ]
        for log in bad:
            with self.assertRaises(trim_tx.TxError):
                trim_tx.parse_routine(log)
        for log in bad[-2:]:
            with self.assertRaisesRegex(trim_tx.TxError, "is a miss"):
                trim_tx.parse_routine(log)

    def test_done(self):
        print("trim_tx: done time, and a done that never rose must fail")
        self.assertAlmostEqual(trim_tx.parse_done(log_of()), 548.002e-6, places=12)
        for done in (None, "trim_tx_done ", "trim_tx_done 5.48e-4x", "trim_tx_done 0",
                     "trim_tx_done 5e-4\ntrim_tx_done 5e-4"):
            with self.assertRaises(trim_tx.TxError):
                trim_tx.parse_done(log_of(done=done))

    def test_worst_both_orders(self):
        print("trim_tx: worst grid error in both orders")
        points = [("high", 1.209), ("low", 1.1895)]
        for order in (points, points[::-1]):
            error, name = trim_tx.grid_error(order)
            self.assertAlmostEqual(error, 0.875, places=9)
            self.assertEqual(name, "low")
        with self.assertRaises(trim_tx.TxError):
            trim_tx.grid_error([])

    def test_judge(self):
        print("trim_tx: a whole log, a late done and a missing point")
        code, verify, error, worst, done = trim_tx.judge(log_of(), 548e-6)
        self.assertEqual((code, verify, worst), (16, -0.0649, "v3_i20m"))
        self.assertAlmostEqual(error, 100 * (1.2 - 1.19646) / 1.2, places=9)
        with self.assertRaises(trim_tx.TxError):
            trim_tx.judge(log_of(done="trim_tx_done 0.000549"), 548e-6)
        with self.assertRaises(trim_tx.TxError):
            trim_tx.judge(log_of(grid=GRID[:-1]), 548e-6)
        with self.assertRaises(trim_tx.TxError):
            trim_tx.judge(log_of(grid=GRID[:-1] + [("v3.6_i20m", 0.0001)]), 548e-6)


if __name__ == "__main__":
    unittest.main()
