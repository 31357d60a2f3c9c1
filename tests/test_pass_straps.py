"""Current density of the pass group's straps"""

import io
import os
import re
import sys
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import jerboa_pass  # noqa: E402

TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
                        "sg13g2_tech.lef")


def lef_densities(path):
    """DCCURRENTDENSITY AVERAGE of every layer in a technology LEF, by lower-case name"""
    densities = {}
    layer = None
    with open(path) as lef:
        for line in lef:
            words = line.split()
            if words[:1] == ["LAYER"] and len(words) == 2:
                layer = words[1].lower()
            match = re.match(r"\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)", line)
            if match and layer:
                densities[layer] = float(match.group(1))
    return densities


def quiet_check(straps):
    with redirect_stdout(io.StringIO()) as printed:
        jerboa_pass.check_straps(straps)
    return printed.getvalue()


class Capacity(unittest.TestCase):
    def test_known_answers(self):
        print("pass straps: capacity of a line, a stack of plates and a via array")
        self.assertAlmostEqual(jerboa_pass.capacity("topmetal1", 5.0), 75.0)
        self.assertAlmostEqual(jerboa_pass.capacity("metal1", 0.3), 0.3)
        self.assertAlmostEqual(jerboa_pass.capacity(jerboa_pass.UPPER, 0.55), 4.4)
        self.assertAlmostEqual(jerboa_pass.capacity("via1", 48), 19.2)
        self.assertAlmostEqual(jerboa_pass.capacity("topvia1", 22), 30.8)

    def test_densities_are_the_kits(self):
        print("pass straps: densities equal the kit's technology LEF")
        densities = lef_densities(TECH_LEF)
        for name, value in list(jerboa_pass.LINE_DENSITY.items()) + list(jerboa_pass.CUT_CURRENT.items()):
            self.assertIn(name, densities)
            self.assertAlmostEqual(value, densities[name], msg=name)

    def test_unknown_layer_fails(self):
        print("pass straps: a layer with no density must fail")
        with self.assertRaises(ValueError):
            jerboa_pass.capacity("gatpoly", 1.0)
        with self.assertRaises(ValueError):
            jerboa_pass.capacity(("metal2", "via2"), 1.0)


class Table(unittest.TestCase):
    def test_drawn_table_holds(self):
        print("pass straps: every strap of the drawn table within its density")
        printed = quiet_check(jerboa_pass.STRAPS)
        self.assertEqual(printed.count(" mA of "), len(jerboa_pass.STRAPS))

    def test_strap_over_density_fails(self):
        print("pass straps: a strap just over its density and a short via array must fail")
        with self.assertRaises(ValueError) as raised:
            quiet_check([("narrow feed", "topmetal1", 3.9, 60.0), ("wide feed", "topmetal1", 4.1, 60.0)])
        self.assertIn("narrow feed", str(raised.exception))
        self.assertNotIn("wide feed", str(raised.exception))
        with self.assertRaises(ValueError):
            quiet_check([("few cuts", "via2", 149, 60.0)])
        quiet_check([("enough cuts", "via2", 150, 60.0)])


if __name__ == "__main__":
    unittest.main()
