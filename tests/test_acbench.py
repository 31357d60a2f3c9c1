"""Settled-state small-signal bench helpers"""

import os
import stat
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import acbench  # noqa: E402
import spicerun  # noqa: E402

# ngspice stand-in: the unaided run answers by MODE, the power-up settles at 1.2 V and writes
# its node voltages, and the run on that state reads 1.2004 V
FAKE = """#!/bin/sh
case "$2" in
*unaided.sp)
    case "$MODE" in
    good) echo "op_vout_v = 1.2003"; exit 0;;
    dead) echo "loop: operating point is not regulating"; exit 1;;
    *) echo "some other error"; exit 1;;
    esac;;
*settle.sp) echo "settled_vout_v = 1.2"; printf '.ic v(vout) = 1.2\\n' > settled.ic;;
*) echo "op_vout_v = 1.2004";;
esac
"""


class SplitDeckTest(unittest.TestCase):
    def test_split(self):
        print("acbench: circuit and control of a deck")
        deck = "* title\n.include a.spice\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
        circuit, control = acbench.split_deck(deck)
        self.assertEqual(circuit, [".include a.spice", "R1 a 0 1k"])
        self.assertEqual(control, ["op"])

    def test_broken_decks(self):
        print("acbench: a deck without a title or a control block must fail")
        for deck in ("R1 a 0 1k\n.control\n.endc\n", "* title\nR1 a 0 1k\n.end\n", "* t\n.endc\n.control\n"):
            with self.assertRaises(acbench.BenchError):
                acbench.split_deck(deck)

    def test_includes(self):
        print("acbench: relative includes become absolute")
        lines = acbench.absolute_includes([".include ../circuit/x.spice", ".include /abs/y.spice", "R1 a 0 1"], "/root/benches")
        self.assertEqual(lines, [".include /root/circuit/x.spice", ".include /abs/y.spice", "R1 a 0 1"])


class NodesetTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".ic", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_nodes(self):
        print("acbench: settled state to nodesets")
        path = self.write("* Recorded at 4e-4\n.ic v(vout) = 1.19661\n.ic v(xcore.pbias) = 2.41\n.ic v(n.xm1#DI) = 0.3\n")
        self.assertEqual(acbench.read_nodeset(path), [("vout", "1.19661"), ("xcore.pbias", "2.41")])

    def test_missing_and_garbled(self):
        print("acbench: a missing or garbled settled state must fail")
        with self.assertRaises(acbench.BenchError):
            acbench.read_nodeset("/nonexistent/settled.ic")
        for text in (".ic v(vout) = one\n", ".ic vout = 1.2\n", "* only a comment\n", "garbage\n"):
            with self.assertRaises(acbench.BenchError):
                acbench.read_nodeset(self.write(text))


class FigureTest(unittest.TestCase):
    def test_figures_in_order(self):
        print("acbench: figures of a log")
        log = "Circuit: x\npsrr_db             =  6.031191e+01\nvo = 1.2 from= 1 to= 2\nop_vout_v = 1.19661\n"
        found = acbench.figures(log)
        self.assertEqual(found, [("psrr_db", 60.31191), ("op_vout_v", 1.19661)])
        self.assertEqual(acbench.one_figure(found, "op_vout_v"), 1.19661)

    def test_one_figure_needs_exactly_one(self):
        print("acbench: a missing or repeated figure must fail")
        with self.assertRaises(acbench.BenchError):
            acbench.one_figure([("a", 1.0)], "b")
        with self.assertRaises(acbench.BenchError):
            acbench.one_figure([("a", 1.0), ("a", 2.0)], "a")


class FromOperatingPointTest(unittest.TestCase):
    def setUp(self):
        self.path = os.environ["PATH"]
        self.folder = tempfile.mkdtemp()
        fake = os.path.join(self.folder, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE)
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IEXEC)
        os.environ["PATH"] = self.folder + os.pathsep + self.path
        self.deck = os.path.join(self.folder, "bench.sp")
        with open(self.deck, "w") as handle:
            handle.write("* bench\nR1 vout 0 1k\n.control\nop\n.endc\n.end\n")

    def tearDown(self):
        os.environ["PATH"] = self.path
        os.environ.pop("MODE", None)

    def run_bench(self, mode):
        os.environ["MODE"] = mode
        return acbench.small_signal(self.deck, [], "header.spice", "cells.spice", self.folder, from_op=True)

    def test_regulating_point_is_kept(self):
        print("acbench: a regulating unaided operating point is used without a power-up")
        settled, found = self.run_bench("good")
        self.assertEqual(settled, 1.2003)
        self.assertEqual(found, [("op_vout_v", 1.2003)])
        self.assertFalse(os.path.exists(os.path.join(self.folder, "settle.sp")))

    def test_dead_point_settles_from_power_up(self):
        print("acbench: an unaided point outside the window is settled from power-up")
        settled, found = self.run_bench("dead")
        self.assertEqual(settled, 1.2)
        self.assertEqual(found, [("op_vout_v", 1.2004)])
        self.assertTrue(os.path.exists(os.path.join(self.folder, "settle.sp")))

    def test_other_error_fails(self):
        print("acbench: any other failure of the unaided run must fail")
        with self.assertRaises(spicerun.RunError):
            self.run_bench("broken")


if __name__ == "__main__":
    unittest.main()
