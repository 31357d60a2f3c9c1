"""Settled-state small-signal bench helpers"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import acbench  # noqa: E402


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


if __name__ == "__main__":
    unittest.main()
