"""Shared resistance of the sense taps on drawn cases"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import klayout.db as db  # noqa: E402
import kelvin  # noqa: E402

METAL1 = kelvin.METALS[0][2]


class Macro:
    """A small macro with the cells and labels that the check looks for, all on Metal1"""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("jerboa_ldo")
        self.core = self.layout.create_cell("jerboa_core")
        self.pass_cell = self.layout.create_cell("jerboa_pass")
        for cell in (self.core, self.pass_cell):
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))

    def box(self, cell, pair, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))

    def metal(self, cell, x1, y1, x2, y2):
        self.box(cell, kelvin.METALS[0][1], x1, y1, x2, y2)

    def label(self, cell, text, x, y):
        pair = (kelvin.METALS[0][1][0], kelvin.LABEL_DATATYPE)
        cell.shapes(self.layout.layer(*pair)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def head(self, y):
        self.box(self.pass_cell, kelvin.EXTBLOCK, -0.2, y - 0.3, 10.2, y + 0.3)
        self.box(self.pass_cell, kelvin.CONT, 0.07, y - 0.08, 9.93, y + 0.08)
        self.metal(self.pass_cell, 0.0, y - 0.15, 10.0, y + 0.15)

    def draw(self, vin_tap_at=None, sense_tap_at=None):
        # resistor heads, drain and the strap between sense heads and drain
        self.head(0.0)
        self.head(30.0)
        self.box(self.pass_cell, kelvin.ACTIV, 20.0, 30.0, 22.0, 32.0)
        self.box(self.pass_cell, kelvin.CONT, 20.5, 30.5, 21.5, 31.5)
        self.metal(self.pass_cell, 20.0, 30.0, 22.0, 32.0)
        self.metal(self.pass_cell, 9.0, 29.85, 22.0, 30.85)

        # feed of 20 squares from the pin onto the vin heads
        self.metal(self.top, -20.0, -0.5, 0.5, 0.5)
        self.label(self.top, "vin", -19.5, 0.0)

        # vin tap, on its own wire from the far end of the heads or off the feed
        if vin_tap_at is None:
            self.metal(self.top, 9.5, -0.5, 40.0, 0.5)
        else:
            self.metal(self.top, vin_tap_at - 0.5, -0.5, vin_tap_at + 0.5, -20.0)
            self.metal(self.top, vin_tap_at - 0.5, -20.0, 40.0, -19.0)
        self.label(self.core, "vin", 39.5, -19.5 if vin_tap_at is not None else 0.0)

        # sense tap on its own wire from the heads' near end, or off the drain strap
        if sense_tap_at is None:
            self.metal(self.top, -20.0, 29.5, 0.5, 30.5)
            self.label(self.core, "sense", -19.5, 30.0)
        else:
            self.metal(self.top, sense_tap_at - 0.5, 30.5, sense_tap_at + 0.5, 50.0)
            self.label(self.core, "sense", sense_tap_at, 49.5)

    def write(self, folder):
        path = os.path.join(folder, "macro.gds")
        self.layout.write(path)
        return path


def measured(macro):
    with tempfile.TemporaryDirectory() as folder:
        path = macro.write(folder)
        with redirect_stdout(io.StringIO()):
            return kelvin.measure(path)


class Strip(unittest.TestCase):
    def test_ten_squares(self):
        print("kelvin test: a strip of ten squares")
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("strip")
        cell.shapes(layout.layer(*kelvin.METALS[0][1])).insert(db.DBox(0, 0, 10, 1))
        stack = kelvin.Stack(layout, cell)
        net = stack.net(0, db.Point(500, 500))
        ends = [(0, db.Polygon(db.Box(0, 0, 50, 1000))), (0, db.Polygon(db.Box(9950, 0, 10000, 1000)))]
        extracted, _, _ = kelvin.network(stack, net, [], ends)
        value = kelvin.two_point(extracted, [("P", 0, 0)], [("P", 0, 1)])
        self.assertAlmostEqual(value, 9.9 * METAL1, delta=0.02 * 9.9 * METAL1)


class Taps(unittest.TestCase):
    def test_own_wires(self):
        print("kelvin test: both taps on their own wires")
        macro = Macro()
        macro.draw()
        values = measured(macro)
        for tap in ("vin", "sense"):
            self.assertLess(1000 * values[tap], 0.1)
            self.assertGreater(1000 * values[tap], -0.1)

    def test_tap_on_feed(self):
        print("kelvin test: vin tap on the feed, 10 squares from the heads")
        macro = Macro()
        macro.draw(vin_tap_at=-10.0)
        values = measured(macro)
        self.assertAlmostEqual(values["vin"], 10 * METAL1, delta=0.03 * 10 * METAL1)
        self.assertLess(1000 * values["sense"], 1.0)

    def test_sense_tap_on_strap(self):
        print("kelvin test: sense tap on the drain strap, 5.5 squares from the heads")
        macro = Macro()
        macro.draw(sense_tap_at=15.5)
        values = measured(macro)
        self.assertAlmostEqual(values["sense"], 5.5 * METAL1, delta=0.05 * 5.5 * METAL1)
        self.assertLess(1000 * values["vin"], 1.0)

    def test_tap_further_up_the_feed_shares_more(self):
        print("kelvin test: a tap further from the heads shares more")
        near, far = Macro(), Macro()
        near.draw(vin_tap_at=-5.0)
        far.draw(vin_tap_at=-15.0)
        self.assertGreater(measured(far)["vin"], 2 * measured(near)["vin"])


class Report(unittest.TestCase):
    def verdict(self, values):
        with redirect_stdout(io.StringIO()) as text:
            failed = kelvin.report(values)
        return failed, text.getvalue()

    def test_worst_first_in_both_orders(self):
        print("kelvin test: worst tap first, in both orders")
        self.assertEqual(self.verdict({"vin": 0.010, "sense": 0.020})[0], ["sense", "vin"])
        self.assertEqual(self.verdict({"vin": 0.020, "sense": 0.010})[0], ["vin", "sense"])

    def test_limit_and_shift(self):
        print("kelvin test: 5 mOhm limit and the limit's shift")
        failed, text = self.verdict({"vin": 0.004, "sense": 0.0001})
        self.assertEqual(failed, [])
        self.assertIn("-0.218%", text)
        failed, _ = self.verdict({"vin": 0.0051, "sense": 0.0})
        self.assertEqual(failed, ["vin"])


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        print("kelvin test: a missing file fails")
        with redirect_stdout(io.StringIO()):
            self.assertEqual(kelvin.main(["/nonexistent/macro.gds"]), 1)

    def test_garbled_file(self):
        print("kelvin test: a garbled file fails")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "macro.gds")
            with open(path, "w") as handle:
                handle.write("not a layout\n")
            with redirect_stdout(io.StringIO()):
                self.assertEqual(kelvin.main([path]), 1)

    def test_macro_without_pass_group(self):
        print("kelvin test: a macro without its pass group fails")
        macro = Macro()
        macro.draw()
        with tempfile.TemporaryDirectory() as folder:
            path = macro.write(folder)
            layout = db.Layout()
            layout.read(path)
            layout.cell("jerboa_ldo").clear_insts()
            layout.write(path)
            with redirect_stdout(io.StringIO()):
                self.assertEqual(kelvin.main([path]), 1)


if __name__ == "__main__":
    unittest.main()
