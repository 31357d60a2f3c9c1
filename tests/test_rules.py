"""Latch-up and wide-line measurement on drawn cases"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import klayout.db as db  # noqa: E402
import rules  # noqa: E402


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("case")

    def box(self, name, x1, y1, x2, y2):
        layer, datatype = rules.LAYERS[name]
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("Cont", x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)

    def write(self, folder):
        path = os.path.join(folder, "case.gds")
        self.layout.write(path)
        return path


def measured(drawing, rule):
    with tempfile.TemporaryDirectory() as folder:
        _, results = rules.measure(drawing.write(folder))
    for name, _, value, _, failed, _ in results:
        if name == rule:
            return value, failed
    raise AssertionError(f"no result for {rule}")


class TieDistanceTest(unittest.TestCase):
    def test_known_distance_inside_and_outside(self):
        print("rules: LU.b just inside and just outside 20 um")
        for edge, expected, fails in ((19.8, 19.8, False), (20.3, 20.3, True)):
            drawing = Drawing()
            drawing.nplus(0, 0, 1, 1)
            drawing.tie(edge, 0, edge + 1, 1)
            value, failed = measured(drawing, "LU.b")
            self.assertAlmostEqual(value, expected, delta=0.01)
            self.assertEqual(failed, fails)

    def test_worst_of_unequal_areas_in_both_orders(self):
        print("rules: LU.b takes the farther of two N+ areas, drawn in either order")
        for near, far in ((5.0, 12.0), (12.0, 5.0)):
            drawing = Drawing()
            drawing.tie(0, 0, 1, 1)
            drawing.nplus(-near - 1, 0, -near, 1)
            drawing.nplus(0, 1 + far, 1, 2 + far)
            value, failed = measured(drawing, "LU.b")
            expected = max(near, far) + 1
            self.assertAlmostEqual(value, expected, delta=0.01)
            self.assertFalse(failed)

    def test_untied_area_fails(self):
        print("rules: N+ with no substrate tie fails")
        drawing = Drawing()
        drawing.nplus(0, 0, 1, 1)
        value, failed = measured(drawing, "LU.b")
        self.assertEqual(value, float("inf"))

    def test_tie_without_contact_does_not_count(self):
        print("rules: an uncontacted P+ strip is no tie")
        drawing = Drawing()
        drawing.nplus(0, 0, 1, 1)
        drawing.box("Activ", 3, 0, 4, 1)
        drawing.box("pSD", 2.97, -0.03, 4.03, 1.03)
        drawing.tie(30, 0, 31, 1)
        value, failed = measured(drawing, "LU.b")
        self.assertAlmostEqual(value, 30.0, delta=0.01)
        self.assertTrue(failed)


class WideSpacingTest(unittest.TestCase):
    def pair(self, layer, width, gap, run, rule):
        drawing = Drawing()
        drawing.box(layer, 0, 0, run, width)
        drawing.box(layer, 0, width + gap, run, width + gap + 0.2)
        return measured(drawing, rule)

    def test_metal1_just_inside_and_outside(self):
        print("rules: M1.e at 0.21 and 0.23 um beside a 0.4 um line")
        value, failed = self.pair("Metal1", 0.4, 0.21, 3.0, "M1.e")
        self.assertAlmostEqual(value, 0.21, places=3)
        self.assertTrue(failed)
        value, failed = self.pair("Metal1", 0.4, 0.23, 3.0, "M1.e")
        self.assertAlmostEqual(value, 0.23, places=3)
        self.assertFalse(failed)

    def test_narrow_or_short_lines_are_not_wide(self):
        print("rules: M1.e ignores a 0.3 um line and a run under 1 um")
        value, failed = self.pair("Metal1", 0.3, 0.19, 3.0, "M1.e")
        self.assertIsNone(value)
        self.assertFalse(failed)
        value, failed = self.pair("Metal1", 0.4, 0.19, 0.9, "M1.e")
        self.assertIsNone(value)
        self.assertFalse(failed)

    def test_metal2_to_metal5(self):
        print("rules: Mx.e at 0.23 and 0.25 um beside a 0.5 um line on each layer")
        for layer, rule in (("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")):
            value, failed = self.pair(layer, 0.5, 0.23, 2.0, rule)
            self.assertAlmostEqual(value, 0.23, places=3)
            self.assertTrue(failed)
            value, failed = self.pair(layer, 0.5, 0.25, 2.0, rule)
            self.assertFalse(failed)

    def test_very_wide_line(self):
        print("rules: Mx.f at 0.5 and 0.7 um beside an 11 um plate")
        value, failed = self.pair("Metal3", 11.0, 0.5, 11.0, "Mx.f")
        self.assertAlmostEqual(value, 0.5, places=3)
        self.assertTrue(failed)
        value, failed = self.pair("Metal3", 11.0, 0.7, 11.0, "Mx.f")
        self.assertAlmostEqual(value, 0.7, places=3)
        self.assertFalse(failed)

    def test_topmetal2(self):
        print("rules: TM2.bR at 4.8 and 5.2 um beside a 6 um line over 60 um")
        value, failed = self.pair("TopMetal2", 6.0, 4.8, 60.0, "TM2.bR")
        self.assertAlmostEqual(value, 4.8, places=3)
        self.assertTrue(failed)
        value, failed = self.pair("TopMetal2", 6.0, 5.2, 60.0, "TM2.bR")
        self.assertFalse(failed)

    def test_least_of_two_neighbours_in_both_orders(self):
        print("rules: the nearer of two neighbours is reported, drawn in either order")
        for below, above in ((0.25, 0.3), (0.3, 0.25)):
            drawing = Drawing()
            drawing.box("Metal2", 0, 0, 3, 0.5)
            drawing.box("Metal2", 0, -below - 0.2, 3, -below)
            drawing.box("Metal2", 0, 0.5 + above, 3, 0.7 + above)
            value, failed = measured(drawing, "M2.e")
            self.assertAlmostEqual(value, 0.25, places=3)
            self.assertFalse(failed)


class InputTest(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        print("rules: a missing or garbled file exits with 2")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(rules.main([os.path.join(folder, "absent.gds")]), 2)
            garbled = os.path.join(folder, "garbled.gds")
            with open(garbled, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02garbage" * 10)
            self.assertEqual(rules.main([garbled]), 2)

    def test_violation_exits_nonzero(self):
        print("rules: a violation exits with 1")
        drawing = Drawing()
        drawing.nplus(0, 0, 1, 1)
        drawing.tie(25, 0, 26, 1)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(rules.main([drawing.write(folder)]), 1)
            clean = Drawing()
            clean.nplus(0, 0, 1, 1)
            clean.tie(5, 0, 6, 1)
            self.assertEqual(rules.main([clean.write(folder)]), 0)


if __name__ == "__main__":
    unittest.main()
