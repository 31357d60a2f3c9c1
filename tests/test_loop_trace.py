"""Loop trace helpers"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_trace as trace  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

AMPLIFIER = """* amplifier
.subckt jerboa_ea vin vout vss vref fb gate pbias tbias enb
XM3A d1 d1 vout vout sg13_lv_pmos w=16u l=1u ng=2
XM4A v1 d1 vout vout sg13_lv_pmos w=16u l=1u ng=2
XM5 tdiode v1 vout vout sg13_lv_pmos w=8u l=1u
XM7A gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XRL1 gate rload vss rppd w=1u l=14u
XRL2 rload vout vss rppd w=1u l=14u
.ends jerboa_ea
""".splitlines()

CORE = """* core
.subckt jerboa_core vin vout vss vref fb gate sense en
Xbias vin vss en pbias nbias tbias enb jerboa_bias
Xea vin vout vss vref fb gate pbias tbias enb jerboa_ea
.ends jerboa_core
""".splitlines()


def responses_of(ratios):
    """vout responses to one volt in each branch for given path return ratios."""
    total = sum(ratios.values())
    return {path: -value / (1 + total) for path, value in ratios.items()}


class SplitTest(unittest.TestCase):
    def test_amplifier_split(self):
        print("trace: first stage to vout_supply and R_L to vout_rl")
        lines, moved = trace.split_amplifier(AMPLIFIER)
        self.assertEqual(moved, {"vout_supply": 3, "vout_rl": 1})
        self.assertTrue(lines[1].endswith("enb vout_supply vout_rl"))
        self.assertEqual(lines[2], "XM3A d1 d1 vout_supply vout_supply sg13_lv_pmos w=16u l=1u ng=2")
        self.assertEqual(lines[4], "XM5 tdiode v1 vout_supply vout_supply sg13_lv_pmos w=8u l=1u")
        self.assertEqual(lines[5], AMPLIFIER[5])
        self.assertEqual(lines[7], "XRL2 rload vout_rl vss rppd w=1u l=14u")

    def test_core_split(self):
        print("trace: the split nodes leave the core through the amplifier")
        lines = trace.split_core(CORE)
        self.assertTrue(lines[1].endswith("en vout_supply vout_rl"))
        self.assertEqual(lines[3], "Xea vin vout vss vref fb gate pbias tbias enb vout_supply vout_rl jerboa_ea")
        self.assertEqual(lines[2], CORE[2])

    def test_untraced_device_fails(self):
        print("trace: a device on vout outside the traced paths must fail")
        extra = AMPLIFIER[:-1] + ["XC1 vout vss cap_cmim w=10u l=10u"] + AMPLIFIER[-1:]
        with self.assertRaises(trace.TraceError):
            trace.split_amplifier(extra)
        no_load = [line for line in AMPLIFIER if not line.startswith("XRL2")]
        with self.assertRaises(trace.TraceError):
            trace.split_amplifier(no_load)
        continued = AMPLIFIER[:3] + ["+ w=1u"] + AMPLIFIER[3:]
        with self.assertRaises(trace.TraceError):
            trace.split_amplifier(continued)
        with self.assertRaises(trace.TraceError):
            trace.split_amplifier(AMPLIFIER[:-1])
        other = CORE[:3] + ["Xilim vin vout gate vss nbias jerboa_ilim"] + CORE[3:]
        with self.assertRaises(trace.TraceError):
            trace.split_core(other)

    def test_project_circuit_splits(self):
        print("trace: the project's own cells split")
        text = trace.split_netlist(os.path.join(ROOT, "circuit"))
        self.assertNotIn(".include", text)
        self.assertNotIn(".subckt jerboa_ldo", text)
        self.assertIn(" vout_supply vout_rl jerboa_ea", text)
        self.assertEqual(text.count(".subckt jerboa_ea "), 1)
        self.assertEqual(text.count(".subckt jerboa_core "), 1)


class RatioTest(unittest.TestCase):
    def test_known_ratios(self):
        print("trace: return ratios from three injections")
        for ratios in ({"divider": 45.7, "supply": -0.27, "rl": -0.79}, {"divider": 120.0, "supply": 0.44, "rl": -0.63}):
            result = trace.return_ratios(responses_of(ratios))
            for path, value in ratios.items():
                self.assertAlmostEqual(result[path], value, delta=1e-9 * abs(value))
            local = ratios["supply"] + ratios["rl"]
            self.assertAlmostEqual(result["local"], local, delta=1e-9)
            self.assertAlmostEqual(result["opened_fb"], ratios["divider"] / (1 + local), delta=1e-6)
            self.assertAlmostEqual(result["total"], sum(ratios.values()), delta=1e-9)
        flipped = trace.return_ratios(responses_of({"divider": 45.7, "supply": -0.27, "rl": -0.79}))
        self.assertEqual(trace.sign(flipped["opened_fb"]), -1)
        self.assertAlmostEqual(flipped["opened_fb"], -45.7 / 0.06, delta=1e-6)

    def test_swapped_paths_differ(self):
        print("trace: supply and R_L ratios keep their own values in both orders")
        first = trace.return_ratios(responses_of({"divider": 60.0, "supply": -0.2, "rl": -0.7}))
        second = trace.return_ratios(responses_of({"divider": 60.0, "supply": -0.7, "rl": -0.2}))
        self.assertAlmostEqual(first["supply"], -0.2, delta=1e-9)
        self.assertAlmostEqual(second["supply"], -0.7, delta=1e-9)
        self.assertAlmostEqual(first["local"], second["local"], delta=1e-9)

    def test_bad_responses_fail(self):
        print("trace: missing or degenerate responses must fail")
        with self.assertRaises(trace.TraceError):
            trace.return_ratios({"divider": 0.1, "supply": 0.2})
        with self.assertRaises(trace.TraceError):
            trace.return_ratios({"divider": -0.5, "supply": -0.25, "rl": -0.25})
        with self.assertRaises(trace.TraceError):
            trace.sign(0.0)
        with self.assertRaises(trace.TraceError):
            trace.sign(float("nan"))

    def test_follow(self):
        print("trace: v1's following of the supply, with vout held")
        ratios = {"divider": 60.0, "supply": -0.25, "rl": -0.75}
        outputs = responses_of(ratios)
        for supply, divider in ((1.06, -35.0), (0.86, -80.0)):
            firsts = {
                "divider": supply * outputs["divider"] + divider * (outputs["divider"] + 1),
                "supply": supply * (outputs["supply"] + 1) + divider * outputs["supply"],
                "rl": (supply + divider) * outputs["rl"],
            }
            found = trace.supply_follow(outputs, firsts)
            self.assertAlmostEqual(found[0], supply, delta=1e-9)
            self.assertAlmostEqual(found[1], divider, delta=1e-9)
        firsts["supply"] += 0.5
        with self.assertRaises(trace.TraceError):
            trace.supply_follow(outputs, firsts)

    def test_dc_value(self):
        print("trace: a response that is not yet real must fail")
        self.assertEqual(trace.dc_value(complex(-0.5, 1e-4), 1e-3), -0.5)
        with self.assertRaises(trace.TraceError):
            trace.dc_value(complex(-0.5, 0.1), 1e-3)
        with self.assertRaises(trace.TraceError):
            trace.dc_value(complex(float("inf"), 0), 1e-3)

    def test_record(self):
        print("trace: the record names its generator and carries each case's sign")
        cases = []
        for name, ratios in (("typical", {"divider": 120.9, "supply": 0.44, "rl": -0.63}),
                             ("fast_hot", {"divider": 45.1, "supply": -0.27, "rl": -0.79})):
            result = trace.return_ratios(responses_of(ratios))
            result.update(v1_follow=1.0, vout_v=1.2, op_gate_v=2.4, op_divider_ua=14.5,
                          op_supply_ua=33.0, op_rl_into_vout_ua=170.0, frequency_hz=1e-3)
            cases.append((name, 0.02, "", result))
        lines = trace.record_lines(cases)
        self.assertTrue(lines[0].startswith("Generated by make loop-trace (benches/loop_trace.py"))
        rows = [line.split() for line in lines if line.startswith(("typical ", "fast_hot "))]
        self.assertEqual([row[0] for row in rows[:2]], ["typical", "fast_hot"])
        self.assertEqual([row[10] for row in rows[:2]], ["+1", "-1"])
        self.assertEqual(rows[1][6], "-1.060")


class InputTest(unittest.TestCase):
    def test_header(self):
        print("trace: corner header")
        lines = trace.header_lines({"name": "typical", "process": "tt", "vdd": 3.3, "temp": 27}, "reltol=1e-4", "/m")
        self.assertIn(".lib /m/cornerRES.lib res_typ", lines)
        self.assertIn(".lib /m/cornerMOShv.lib mos_tt", lines)
        self.assertIn(".param vdd=3.3", lines)
        lines = trace.header_lines({"name": "fast_hot", "process": "ff", "vdd": 3.6, "temp": 105, "res": "bcs", "cap": "bcs"}, "", "/m")
        self.assertIn(".lib /m/cornerCAP.lib cap_bcs", lines)
        self.assertIn(".temp 105", lines)
        with self.assertRaises(trace.TraceError):
            trace.header_lines({"name": "x", "process": "tt", "vdd": 3.3}, "", "/m")

    def test_project_corners(self):
        print("trace: the three corners come from the limits file")
        corners = trace.read_corners(os.path.join(ROOT, "signoff", "jerboa.limits.toml"))
        for name in trace.CORNERS:
            self.assertIn(name, corners)
        self.assertEqual(corners["slow_cold"]["temp"], -40)

    def test_garbled_run_fails(self):
        print("trace: a missing or garbled injection run must fail")
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "trace_rl.dat")
        with self.assertRaises(trace.loopgain.LoopDataError):
            trace.lowest_point(path)
        with open(path, "w") as handle:
            handle.write(" frequency v(vout) v(vout) v1 v1\n1e-3 0.1 0 0.2\n1e-2 0.1 0 0.2 0\n")
        with self.assertRaises(trace.loopgain.LoopDataError):
            trace.lowest_point(path)
        with open(path, "w") as handle:
            handle.write(" frequency v(vout) v(vout) v1 v1\n1e-3 -0.01 0 0.2 0\n1e-2 -0.01 0 0.2 0\n")
        self.assertEqual(trace.lowest_point(path), (1e-3, complex(-0.01, 0), complex(0.2, 0)))


if __name__ == "__main__":
    unittest.main()
