"""Loop gain post-processing"""

import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402


def two_pole(frequency, gain=1000.0, first=1e3, second=3e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def with_bump(frequency, height, centre, angle, second=3e6, quality=8.0):
    """Two-pole loop plus a resonant bump of the given phase at its peak."""
    s = 1j * frequency / centre
    bump = height * cmath.exp(1j * math.radians(angle)) * (s / quality) / (1 + s / quality + s * s)
    return two_pole(frequency, second=second) + bump


def probe_runs(loop, frequency, source=(20e3, 0.0), load_cap=80e-15):
    """Probe data of a loop whose divider side has impedance source and whose
    amplifier side is a capacitor, so that a plain voltage injection would be wrong."""
    rows_v, rows_i = [], []
    for f in frequency:
        z_source = complex(*source)
        z_load = 1 / (2j * math.pi * f * load_cap)
        # forward gain that gives the wanted return ratio with these impedances
        g = loop(f) * (z_load + z_source) / z_load
        d = (1 + g) * z_load + z_source
        v1, i1 = z_load / d, -1 / d
        v2 = z_source * z_load / d
        i2 = -(v2 / z_load - 1)
        vgs = v1 * 40.0
        rows_v.append((f, [v1, i1, vgs, 0.75, 1.0]))
        rows_i.append((f, [v2, i2]))
    return rows_v, rows_i


def write(path, rows, names):
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{n} {n}" for n in names) + "\n")
        for f, values in rows:
            cells = [f"{f:.8e}"]
            for value in values:
                value = complex(value)
                cells += [f"{value.real:.10e}", f"{value.imag:.10e}"]
            handle.write(" ".join(cells) + "\n")


def expected_crossings(loop, low=1.0, high=1e9, points=200000):
    """Unity crossings of an analytic loop by bisection on a dense grid."""
    found = []
    step = (math.log(high) - math.log(low)) / points
    previous = low
    for index in range(1, points + 1):
        f = math.exp(math.log(low) + index * step)
        if (abs(loop(previous)) < 1) != (abs(loop(f)) < 1):
            a, b = previous, f
            for _ in range(60):
                m = math.sqrt(a * b)
                if (abs(loop(a)) < 1) != (abs(loop(m)) < 1):
                    b = m
                else:
                    a = m
            phase = math.degrees(cmath.phase(loop(a)))
            found.append((a, 180.0 - abs(phase)))
        previous = f
    return found


class LoopGainTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        count = 400
        self.frequency = [10 ** (index * 9.0 / (count - 1)) for index in range(count)]

    def run_loop(self, loop):
        rows_v, rows_i = probe_runs(loop, self.frequency)
        voltage = os.path.join(self.folder, "v.dat")
        current = os.path.join(self.folder, "i.dat")
        write(voltage, rows_v, ["v1", "i1", "vgs", "vfbd", "vout"])
        write(current, rows_i, ["v2", "i2"])
        return loopgain.analyse(voltage, current)

    def test_tian_recovers_return_ratio(self):
        print("loopgain: Tian formula against a known return ratio")
        rows_v, rows_i = probe_runs(two_pole, [1e3, 1e6, 1e8])
        for (f, (v1, i1, *_)), (_, (v2, i2)) in zip(rows_v, rows_i):
            self.assertLess(abs(loopgain.tian_gain(v1, i1, v2, i2) - two_pole(f)), 1e-9 * abs(two_pole(f)) + 1e-12)

    def test_two_pole_margin(self):
        print("loopgain: two-pole loop")
        result = self.run_loop(two_pole)
        (frequency, margin), = expected_crossings(two_pole)
        self.assertEqual(len(result["crossings"]), 1)
        self.assertAlmostEqual(result["pm_deg"], margin, delta=0.5)
        self.assertAlmostEqual(result["crossover_hz"] / frequency, 1.0, delta=0.02)
        self.assertAlmostEqual(result["gain_db"], 20 * math.log10(abs(two_pole(10.0))), delta=0.05)
        self.assertAlmostEqual(result["gm_mid_db"], 20 * math.log10(0.75 * 40.0), delta=0.01)

    def test_worst_of_three_crossings(self):
        print("loopgain: worst margin with the bad crossing last and first")
        for angle, second in ((-160.0, 3e6), (-20.0, 2e5)):
            loop = lambda f: with_bump(f, 3.0, 4e7, angle, second)
            expected = expected_crossings(loop)
            self.assertEqual(len(expected), 3)
            result = self.run_loop(loop)
            self.assertEqual(len(result["crossings"]), 3)
            worst = min(m for _, m in expected)
            self.assertAlmostEqual(result["pm_deg"], worst, delta=1.0)
            if angle < -90:
                self.assertLess(expected[-1][1], expected[0][1] - 20)
            else:
                self.assertLess(expected[0][1], expected[-1][1] - 20)

    def test_missing_file(self):
        print("loopgain: missing data must fail")
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.analyse(os.path.join(self.folder, "none.dat"), os.path.join(self.folder, "none.dat"))

    def test_garbled_line(self):
        print("loopgain: garbled data must fail")
        rows_v, rows_i = probe_runs(two_pole, self.frequency)
        voltage = os.path.join(self.folder, "v.dat")
        current = os.path.join(self.folder, "i.dat")
        write(voltage, rows_v, ["v1", "i1", "vgs", "vfbd", "vout"])
        write(current, rows_i, ["v2", "i2"])
        with open(current, "a") as handle:
            handle.write("1.0e9 nan 0 0\n")
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.analyse(voltage, current)
        with open(current, "w") as handle:
            handle.write(" frequency v2 v2 i2 i2\n1e3 0.1 x 0.2 0.3\n")
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.analyse(voltage, current)

    def write_sign_runs(self, loop, frequency=(1e-3, 1e-2), name="dc"):
        rows_v, rows_i = probe_runs(loop, list(frequency))
        voltage = os.path.join(self.folder, f"{name}_v.dat")
        current = os.path.join(self.folder, f"{name}_i.dat")
        write(voltage, rows_v, ["v1", "i1", "vgs", "vfbd", "vout"])
        write(current, rows_i, ["v2", "i2"])
        return voltage, current

    def test_points_below_one_hertz_serve_only_the_sign(self):
        print("loopgain: a sweep from 1 mHz gives the figures of one from 1 Hz, and its sign at 1 mHz")
        low = [1e-3 * 10 ** (k / 10) for k in range(30)] + self.frequency
        from_hertz = self.run_loop(two_pole)
        rows_v, rows_i = probe_runs(two_pole, low)
        voltage = os.path.join(self.folder, "low_v.dat")
        current = os.path.join(self.folder, "low_i.dat")
        write(voltage, rows_v, ["v1", "i1", "vgs", "vfbd", "vout"])
        write(current, rows_i, ["v2", "i2"])
        from_millihertz = loopgain.analyse(voltage, current)
        for key in ("pm_deg", "gain_db", "gm_mid_db", "crossover_hz"):
            self.assertAlmostEqual(from_millihertz[key], from_hertz[key], places=9)
        self.assertEqual(loopgain.loop_data(voltage, current)[0][0], self.frequency[0])
        self.assertEqual(loopgain.gain_sign(voltage, current), (1, 1e-3))
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.loop_data(voltage, current, start=2e9)

    def test_sign_of_both_loops(self):
        print("loopgain: sign near DC of a positive and a negative loop gain")
        for gain, expected in ((1000.0, 1), (-770.0, -1), (3.0, 1), (-1.5, -1)):
            loop = lambda f, gain=gain: two_pole(f, gain=gain)
            sign, frequency = loopgain.gain_sign(*self.write_sign_runs(loop))
            self.assertEqual(sign, expected)
            self.assertEqual(frequency, 1e-3)

    def test_sign_of_an_unknown_phase_fails(self):
        print("loopgain: a phase near 90 degrees at the lowest frequency has no sign")
        self.assertEqual(loopgain.dc_sign(complex(10, 9)), 1)
        self.assertEqual(loopgain.dc_sign(complex(-10, -9)), -1)
        for value in (complex(1, 2), complex(-1, 2), complex(0, -5), 0j):
            with self.assertRaises(loopgain.LoopDataError):
                loopgain.dc_sign(value)

    def test_sign_runs_missing_or_garbled(self):
        print("loopgain: missing, garbled or unmatched sign runs must fail")
        voltage, current = self.write_sign_runs(two_pole)
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.gain_sign(voltage, os.path.join(self.folder, "none.dat"))
        _, other = self.write_sign_runs(two_pole, frequency=(1e-3, 2e-2), name="other")
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.gain_sign(voltage, other)
        with open(current, "w") as handle:
            handle.write(" frequency v2 v2 i2 i2\n1e-3 0.1 0.2 0.3\n1e-2 0.1 0.2 0.3 0.4\n")
        with self.assertRaises(loopgain.LoopDataError):
            loopgain.gain_sign(voltage, current)

    def test_report_prints_sign(self):
        print("loopgain: the report carries the sign")
        import contextlib
        import io
        result = self.run_loop(two_pole)
        result["gain_sign"] = -1
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            loopgain.report(result)
        self.assertIn("gain_sign = -1\n", printed.getvalue())

    def test_no_crossing(self):
        print("loopgain: a loop that never crosses unity must fail")
        with self.assertRaises(loopgain.LoopDataError):
            self.run_loop(lambda f: 0.5 * two_pole(f) / 1000.0)


if __name__ == "__main__":
    unittest.main()
