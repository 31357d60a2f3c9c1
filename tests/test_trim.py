"""Trim search arithmetic and log reading"""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402


def string_output(code, offset):
    """Output of an ideal equal-unit string whose middle code is off by offset."""
    return 1.2 * (1 + offset) / (1 - 0.004 * (code - 16))


def exact_code(offset):
    return 16 - offset / 0.004


class TrimCodeTest(unittest.TestCase):
    def test_bits(self):
        print("trim: code to pin levels")
        self.assertEqual(trim.bits(16), [1, 0, 0, 0, 0])
        self.assertEqual(trim.bits(5), [0, 0, 1, 0, 1])
        self.assertEqual(trim.bits(31), [1, 1, 1, 1, 1])
        for bad in (-1, 32, 2.5):
            with self.assertRaises(trim.TrimError):
                trim.bits(bad)

    def test_known_codes(self):
        print("trim: known codes for 2% high and 2.8% low parts")
        self.assertEqual(trim.trim_code(string_output(8, 0.02), 8, string_output(24, 0.02), 24), 11)
        self.assertEqual(trim.trim_code(string_output(8, -0.028), 8, string_output(24, -0.028), 24), 23)
        self.assertEqual(trim.trim_code(string_output(24, 0.02), 24, string_output(8, 0.02), 8), 11)

    def test_every_offset_in_reach(self):
        print("trim: interpolation in 1/VOUT over the whole reach")
        for step in range(-110, 111):
            offset = step * 0.0005
            exact = exact_code(offset)
            if abs(exact - math.floor(exact) - 0.5) < 1e-6:
                continue
            wanted = min(31, max(0, int(math.floor(exact + 0.5))))
            got = trim.trim_code(string_output(8, offset), 8, string_output(24, offset), 24)
            self.assertEqual(got, wanted, f"offset {offset}")

    def test_clamped(self):
        print("trim: codes beyond the reach clamp")
        self.assertEqual(trim.trim_code(string_output(8, 0.10), 8, string_output(24, 0.10), 24), 0)
        self.assertEqual(trim.trim_code(string_output(8, -0.10), 8, string_output(24, -0.10), 24), 31)

    def test_bad_inputs(self):
        print("trim: wrong slope, equal codes and dead outputs must fail")
        with self.assertRaises(trim.TrimError):
            trim.trim_code(1.25, 8, 1.15, 24)
        with self.assertRaises(trim.TrimError):
            trim.trim_code(1.2, 8, 1.2, 8)
        with self.assertRaises(trim.TrimError):
            trim.trim_code(0.0, 8, 1.2, 24)
        with self.assertRaises(trim.TrimError):
            trim.trim_code(float("nan"), 8, 1.2, 24)


class WorstErrorTest(unittest.TestCase):
    def test_both_orders(self):
        print("trim: worst point in both orders")
        points = [("high", 1.21), ("low", 1.185)]
        for order in (points, points[::-1]):
            error, label = trim.worst_error(order)
            self.assertAlmostEqual(error, 1.25, places=9)
            self.assertEqual(label, "low")

    def test_empty(self):
        with self.assertRaises(trim.TrimError):
            trim.worst_error([])


class ParseTest(unittest.TestCase):
    log = "Circuit: x\ntrim_point a 1.2001\nnoise\ntrim_point b 1.1987\n"

    def test_reads_points(self):
        print("trim: reading points from a log")
        self.assertEqual(trim.parse_points(self.log, ["a", "b"]), [("a", 1.2001), ("b", 1.1987)])

    def test_missing_point(self):
        print("trim: a missing point must fail")
        with self.assertRaises(trim.TrimError):
            trim.parse_points(self.log, ["a", "b", "c"])

    def test_garbled_and_duplicate(self):
        print("trim: garbled or repeated points must fail")
        with self.assertRaises(trim.TrimError):
            trim.parse_points("trim_point a 1.2x\n", ["a"])
        with self.assertRaises(trim.TrimError):
            trim.parse_points("trim_point a\n", ["a"])
        with self.assertRaises(trim.TrimError):
            trim.parse_points("trim_point a 1.2\ntrim_point a 1.2\n", ["a"])

    def test_dead_state(self):
        print("trim: an output in the dead state must fail")
        with self.assertRaises(trim.TrimError):
            trim.parse_points("trim_point a 0.0001\n", ["a"])


class StartTest(unittest.TestCase):
    windows = [(8, 3.3, 4.5e-3), (24, 3.3, 4.5e-3)]

    def points(self, start, settled):
        return [(trim.op_label(27.0), start), (trim.label(27.0, 0, self.windows[0]), settled),
                (trim.label(27.0, 1, self.windows[1]), 1.24)]

    def test_operating_point_matches(self):
        print("trim: an operating point within 1 mV of the first window passes")
        trim.check_start(self.points(1.1630, 1.1635), [27.0], self.windows)
        trim.check_start(self.points(1.1635, 1.1630), [27.0], self.windows)

    def test_operating_point_off(self):
        print("trim: an operating point 2 mV off, either way, or missing must fail")
        for start, settled in ((1.1650, 1.1630), (1.1630, 1.1650)):
            with self.assertRaises(trim.TrimError):
                trim.check_start(self.points(start, settled), [27.0], self.windows)
        with self.assertRaises(trim.TrimError):
            trim.check_start(self.points(1.163, 1.163)[1:], [27.0], self.windows)
        with self.assertRaises(trim.TrimError):
            trim.check_start(self.points(float("nan"), 1.163), [27.0], self.windows)

    def test_deck_starts_settled(self):
        print("trim: the deck starts from the operating point with every source at its first level")
        text = trim.deck("/root", "header.spice", "cells.spice", [27.0], self.windows)
        self.assertNotIn("uic", text)
        self.assertIn("Xref vref 0 reference_held", text)
        self.assertIn("Vsupply source 0 pwl(0 3.3 ", text)
        self.assertIn("Vload load_set 0 pwl(0 0.0045 ", text)
        self.assertIn('echo "trim_point t27_op $&vo"', text)
        self.assertNotIn(".nodeset", text)
        self.assertNotIn("wrnodev", text)
        guessed = trim.deck("/root", "header.spice", "cells.spice", [27.0, 105.0], self.windows,
                            [("vout", "1.2"), ("xdut.gate", "2.4")], "state.ic")
        self.assertIn(".nodeset v(vout)=1.2\n.nodeset v(xdut.gate)=2.4\n", guessed)
        self.assertEqual(guessed.count("wrnodev state.ic"), 1)
        self.assertLess(guessed.index("option temp=105"), guessed.index("wrnodev state.ic"))
        self.assertLess(guessed.index("wrnodev state.ic"), guessed.rindex("destroy all"))
        self.assertEqual(trim.pwl([3.3, 3.0], settled=True), "pwl(0 3.3 0.0002 3.3 0.000201 3)")
        self.assertEqual(trim.pwl([3.3, 3.0]), "pwl(0 0 0.0001 3.3 0.0002 3.3 0.000201 3)")


if __name__ == "__main__":
    unittest.main()
