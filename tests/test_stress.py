"""Device stress tables"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

NETLIST = """
.subckt inner a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l=0.6u
XM2 a
+ mid vss vss sg13_lv_pmos w=2u l=1u
C1 mid vss 1f
.ends inner
.subckt outer p q vss
Xone p q vss inner
Xtwo q node vss inner
XR1 p q vss rppd w=1u l=14u
.ends outer
"""


class FlattenTest(unittest.TestCase):
    def test_known_nets(self):
        print("stress: flattening a two-level netlist")
        subckts = stress.parse_subckts(NETLIST)
        devices = stress.flatten(subckts, "outer", "xdut", ["vin", "vout", "0"])
        self.assertEqual(
            devices,
            [
                ("xdut.xone.xm1", "sg13_hv_nmos", {"d": "vin", "g": "vout", "s": "0", "b": "0"}),
                ("xdut.xone.xm2", "sg13_lv_pmos", {"d": "vin", "g": "xdut.xone.mid", "s": "0", "b": "0"}),
                ("xdut.xtwo.xm1", "sg13_hv_nmos", {"d": "vout", "g": "xdut.node", "s": "0", "b": "0"}),
                ("xdut.xtwo.xm2", "sg13_lv_pmos", {"d": "vout", "g": "xdut.xtwo.mid", "s": "0", "b": "0"}),
            ],
        )
        lines = stress.control_lines(devices[:1])
        self.assertEqual(lines[0], "let gs0 = vecmax(abs(v(vout) - 0))")

    def test_wrong_port_count(self):
        print("stress: a wrong port count must fail")
        with self.assertRaises(stress.StressError):
            stress.flatten(stress.parse_subckts(NETLIST), "outer", "xdut", ["vin", "vout"])
        with self.assertRaises(stress.StressError):
            stress.parse_subckts(".subckt open a\nXM1 a a a a sg13_hv_nmos\n")


class ParseTest(unittest.TestCase):
    devices = [("x.m1", "sg13_hv_nmos", {}), ("x.m2", "sg13_lv_nmos", {})]

    def test_reads(self):
        print("stress: reading stress lines")
        log = "noise\nstress x.m1 3.6 2.0 1.1\nstress x.m2 0.4 1.2 0.9\n"
        self.assertEqual(stress.parse_stress(log, self.devices), {"x.m1": (3.6, 2.0, 1.1), "x.m2": (0.4, 1.2, 0.9)})

    def test_missing_and_garbled(self):
        print("stress: missing or garbled stress lines must fail")
        with self.assertRaises(stress.StressError):
            stress.parse_stress("stress x.m1 3.6 2.0 1.1\n", self.devices)
        with self.assertRaises(stress.StressError):
            stress.parse_stress("stress x.m1 3.6 two 1.1\nstress x.m2 1 1 1\n", self.devices)
        with self.assertRaises(stress.StressError):
            stress.parse_stress("stress x.m1 3.6\nstress x.m2 1 1 1\n", self.devices)

    def test_worst_in_both_orders(self):
        print("stress: worst of two runs in both orders")
        first = {"x.m1": (3.6, 1.0, 0.2)}
        second = {"x.m1": (1.0, 2.5, 0.1)}
        for runs in ([first, second], [second, first]):
            self.assertEqual(stress.worst(runs), {"x.m1": (3.6, 2.5, 0.2)})
        with self.assertRaises(stress.StressError):
            stress.worst([])


if __name__ == "__main__":
    unittest.main()
