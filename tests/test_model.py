"""Tests of the model bench's measurement code"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model  # noqa: E402


def synthetic_loop(t0, f_out, f_first, f_gate):
    frequency = [10 ** (k / 40) for k in range(0, 9 * 40 + 1)]
    gain = [t0 / ((1 + 1j * f / f_out) * (1 + 1j * f / f_first) * (1 + 1j * f / f_gate)) for f in frequency]
    return frequency, gain


class DividerLaw(unittest.TestCase):
    def test_known_part(self):
        v_first = model.law_output(8, 0.01, 3.1e-3)
        v_second = model.law_output(24, 0.01, 3.1e-3)
        offset, step = model.divider_law(v_first, v_second)
        self.assertAlmostEqual(offset, 0.01, places=12)
        self.assertAlmostEqual(step, 3.1e-3, places=12)

    def test_negative_offset(self):
        offset, _ = model.divider_law(model.law_output(8, -0.02, 3e-3), model.law_output(24, -0.02, 3e-3))
        self.assertAlmostEqual(offset, -0.02, places=12)

    def test_codes_in_either_order(self):
        v_first = model.law_output(8, 0.003, 2.9e-3)
        v_second = model.law_output(24, 0.003, 2.9e-3)
        forward = model.divider_law(v_first, v_second, (8, 24))
        backward = model.divider_law(v_second, v_first, (24, 8))
        self.assertAlmostEqual(forward[0], backward[0], places=12)
        self.assertAlmostEqual(forward[1], backward[1], places=12)

    def test_middle_code_gives_vref_over_beta(self):
        self.assertAlmostEqual(model.law_output(16, 0.0, 3e-3), 0.9 * 332 / 249, places=12)

    def test_falling_output_fails(self):
        with self.assertRaises(model.ModelError):
            model.divider_law(1.24, 1.16)

    def test_bad_values_fail(self):
        for values in ((0.0, 1.2), (1.2, -1.0), (float("nan"), 1.2)):
            with self.assertRaises(model.ModelError):
                model.divider_law(*values)
        with self.assertRaises(model.ModelError):
            model.divider_law(1.1, 1.2, (8, 8))


class LoopFit(unittest.TestCase):
    def test_known_loop(self):
        frequency, gain = synthetic_loop(431.0, 3200.0, 3.8e6, 80e6)
        fit = model.fit_loop(frequency, gain)
        self.assertAlmostEqual(fit["t0"], 431.0, delta=0.5)
        self.assertAlmostEqual(fit["f_out"], 3200.0, delta=32.0)
        self.assertAlmostEqual(fit["f_first"], 3.8e6, delta=0.3e6)
        self.assertGreater(fit["f_gate"], 30e6)
        self.assertLess(fit["fit_rms_deg"], 0.5)

    def test_lower_pole_first(self):
        frequency, gain = synthetic_loop(300.0, 2000.0, 50e6, 2e6)
        fit = model.fit_loop(frequency, gain)
        self.assertAlmostEqual(fit["f_first"], 2e6, delta=0.2e6)
        self.assertGreater(fit["f_gate"], fit["f_first"])

    def test_two_close_poles(self):
        frequency, gain = synthetic_loop(200.0, 5000.0, 3e6, 6e6)
        fit = model.fit_loop(frequency, gain)
        self.assertAlmostEqual(fit["f_first"], 3e6, delta=0.3e6)
        self.assertAlmostEqual(fit["f_gate"], 6e6, delta=0.6e6)

    def test_inverted_loop_fails(self):
        frequency, gain = synthetic_loop(431.0, 3200.0, 3.8e6, 80e6)
        with self.assertRaises(model.ModelError):
            model.fit_loop(frequency, [-value for value in gain])

    def test_too_few_points_fail(self):
        frequency, gain = synthetic_loop(431.0, 3200.0, 3.8e6, 80e6)
        with self.assertRaises(model.ModelError):
            model.fit_loop(frequency[:5], gain[:5])

    def test_gain_below_unity_fails(self):
        frequency, gain = synthetic_loop(0.5, 3200.0, 3.8e6, 80e6)
        with self.assertRaises(model.ModelError):
            model.fit_loop(frequency, gain)


class Parameters(unittest.TestCase):
    def test_known_parameters(self):
        char = {
            "v_first": model.law_output(8, 0.002, 3e-3), "v_second": model.law_output(24, 0.002, 3e-3),
            "v_low_supply": 1.2, "v_high_supply": 1.2003, "vgs_pass": 1.0, "vgs_full": 1.2,
            "short_current": 0.045,
        }
        loop = {"t0": 400.0, "f_out": 3000.0, "f_first": 4e6, "f_gate": 90e6}
        found = model.parameters_of(char, loop, 3.3)
        self.assertAlmostEqual(found["OFFSET"], 0.002, places=10)
        self.assertAlmostEqual(found["LINE"], 0.0005, places=10)
        self.assertAlmostEqual(found["G_OUT"], 2 * 3.141592653589793 * 3000.0 * 0.47e-6 - 1 / 83e3, places=10)
        self.assertAlmostEqual(found["G_PASS"], 0.0155 / 0.2, places=10)
        self.assertAlmostEqual(found["ILIM"], 0.045)

    def test_falling_pass_vgs_fails(self):
        char = {
            "v_first": 1.16, "v_second": 1.24, "v_low_supply": 1.2, "v_high_supply": 1.2,
            "vgs_pass": 1.0, "vgs_full": 0.9, "short_current": 0.045,
        }
        with self.assertRaises(model.ModelError):
            model.parameters_of(char, {"t0": 400.0, "f_out": 3000.0, "f_first": 4e6, "f_gate": 90e6}, 3.3)


class Comparison(unittest.TestCase):
    def test_largest_difference(self):
        transistors = [1.2] * 32
        model_values = [1.2] * 32
        model_values[5] = 1.2012
        model_values[20] = 1.1985
        error, code = model.largest_difference(model_values, transistors)
        self.assertAlmostEqual(error, 1.5, places=6)
        self.assertEqual(code, 20)

    def test_largest_difference_other_order(self):
        transistors = [1.2] * 32
        model_values = [1.2] * 32
        model_values[5] = 1.1985
        model_values[20] = 1.2012
        error, code = model.largest_difference(model_values, transistors)
        self.assertAlmostEqual(error, 1.5, places=6)
        self.assertEqual(code, 5)

    def test_short_run_fails(self):
        with self.assertRaises(model.ModelError):
            model.largest_difference([1.2] * 31, [1.2] * 32)


def pwl_value(text, x):
    """Value of 'pwl(v(path), t0, v0, t1, v1, ...)' at x."""
    numbers = [float(field) for field in text[len("pwl(v(path), "):-1].split(",")]
    points = list(zip(numbers[0::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= x <= t1:
            return v0 + (v1 - v0) * (x - t0) / (t1 - t0)
    raise ValueError(x)


class LoadLine(unittest.TestCase):
    def test_points(self):
        points = model.line_points(3.3)
        self.assertEqual(len(points), 68)
        self.assertIn((16, 3.0, 0.0), points)
        self.assertIn((16, 3.6, 20e-3), points)
        self.assertIn((0, 3.3, 0.0), points)
        self.assertIn((31, 3.3, 20e-3), points)

    def test_points_at_a_corner_supply(self):
        points = model.line_points(3.0)
        self.assertEqual(len(points), 66)
        self.assertEqual(len(set(points)), 66)

    def test_walk_names_every_point_once(self):
        for vdd in (3.0, 3.3, 3.6):
            names = [name for _, _, _, named in model.walk(vdd) for name in named]
            self.assertEqual(len(names), len(set(names)))
            for point in model.line_points(vdd):
                self.assertIn(model.point_name("line", *point), names)
            for code in model.LAW_CODES:
                self.assertIn(model.point_name("law", code, vdd, 4.5e-3), names)

    def test_walk_steps(self):
        knots = model.walk(3.6)
        for (_, vin0, load0, _), (_, vin1, load1, _) in zip(knots, knots[1:]):
            self.assertLessEqual(abs(load1 - load0), model.LOAD_STEP * (1 + 1e-9))
            self.assertLessEqual(abs(vin1 - vin0), model.SUPPLY_STEP * (1 + 1e-9))

    def test_walk_names_its_own_state(self):
        for code, vin, load, names in model.walk(3.3):
            for name in names:
                self.assertTrue(name.endswith(f"_c{code}_v{round(vin * 1000)}_i{round(load * 1e6)}"), name)

    def test_pwl_through_knots(self):
        values = [0.0, 3.3, 3.3, 0.0, 0.0, 1.5]
        text = model.pwl_of(values)
        for k, value in enumerate(values):
            self.assertAlmostEqual(pwl_value(text, k), value, places=12)
        self.assertAlmostEqual(pwl_value(text, 0.5), 1.65, places=12)

    def test_model_order(self):
        points = [(3, 3.3, 20e-3), (5, 3.3, 0.0), (16, 3.6, 0.0), (1, 3.3, 0.0), (16, 3.0, 0.0), (2, 3.3, 20e-3)]
        order = model.model_order(points)
        self.assertEqual(sorted(order), list(range(len(points))))
        self.assertEqual([points[k] for k in order[:4]], [(1, 3.3, 0.0), (5, 3.3, 0.0), (16, 3.0, 0.0), (16, 3.6, 0.0)])
        self.assertEqual(set(order[4:]), {0, 5})

    def test_largest_line_difference(self):
        points = [(0, 3.3, 0.0), (16, 3.0, 20e-3), (31, 3.3, 0.0)]
        error, worst = model.largest_line_difference(points, [1.1301, 1.1970, 1.2790], [1.1301, 1.1995, 1.2775])
        self.assertAlmostEqual(error, 2.5, places=6)
        self.assertEqual(worst, (16, 3.0, 20e-3))
        error, worst = model.largest_line_difference(points, [1.1301, 1.1985, 1.2800], [1.1301, 1.1995, 1.2775])
        self.assertAlmostEqual(error, 2.5, places=6)
        self.assertEqual(worst, (31, 3.3, 0.0))

    def test_uneven_line_runs_fail(self):
        with self.assertRaises(model.ModelError):
            model.largest_line_difference([(0, 3.3, 0.0)], [1.2, 1.2], [1.2])
        with self.assertRaises(model.ModelError):
            model.largest_line_difference([], [], [])


KNOWN_LAW = {"R_LOAD": 0.19, "R_SLOPE": 0.35, "S_LOG": 0.66e-3, "S_HEAD": 0.08e-3, "V_HEAD": 0.026, "I_KNEE": 90e-6}
LEVELS = {0: 1.127, 4: 1.144, 8: 1.162, 16: 1.199, 31: 1.276}


def synthetic_law(parameters=KNOWN_LAW):
    codes = {}
    for code, level in LEVELS.items():
        loads = (0.0, 0.1e-3, 0.3e-3, 1e-3, 2e-3, 10e-3, 20e-3) if code == 16 else (0.0, 20e-3)
        codes[code] = (level, [(load, model.line_rise(parameters, load, level)) for load in loads])
    return codes


class LoadLineLaw(unittest.TestCase):
    def test_known_law(self):
        found = model.fit_load_line(synthetic_law())
        self.assertAlmostEqual(found["I_KNEE"], 90e-6, delta=1e-6)
        self.assertAlmostEqual(found["R_LOAD"], 0.19, delta=0.002)
        self.assertAlmostEqual(found["R_SLOPE"], 0.35, delta=0.01)
        self.assertAlmostEqual(found["S_LOG"], 0.66e-3, delta=0.01e-3)
        self.assertAlmostEqual(found["S_HEAD"], 0.08e-3, delta=0.004e-3)
        self.assertAlmostEqual(found["V_HEAD"], 0.026, delta=0.001)

    def test_rises_at_no_load_and_falls_at_full_load(self):
        self.assertAlmostEqual(model.line_rise(KNOWN_LAW, 4.5e-3, 1.2), 0.0, places=15)
        self.assertGreater(model.line_rise(KNOWN_LAW, 0.0, 1.2), 2e-3)
        self.assertLess(model.line_rise(KNOWN_LAW, 20e-3, 1.2), -2e-3)
        self.assertGreater(model.line_rise(KNOWN_LAW, 0.0, 1.127), model.line_rise(KNOWN_LAW, 0.0, 1.276))

    def test_codes_in_either_order(self):
        forward = model.fit_load_line(synthetic_law())
        backward = model.fit_load_line(dict(reversed(list(synthetic_law().items()))))
        for name, value in forward.items():
            self.assertAlmostEqual(backward[name], value, delta=1e-9 * max(1.0, abs(value)))

    def test_no_headroom_loss(self):
        flat = dict(KNOWN_LAW, S_HEAD=0.0, R_SLOPE=0.0)
        found = model.fit_load_line(synthetic_law(flat))
        self.assertLess(found["S_HEAD"], 1e-8)
        self.assertAlmostEqual(found["S_LOG"], 0.66e-3, delta=0.01e-3)

    def test_headroom_that_gains_is_held_at_zero(self):
        found = model.fit_load_line(synthetic_law(dict(KNOWN_LAW, S_HEAD=-0.05e-3)))
        self.assertEqual(found["S_HEAD"], 0.0)

    def test_falling_toward_no_load_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_load_line(synthetic_law(dict(KNOWN_LAW, R_LOAD=-0.19, S_LOG=-0.66e-3, S_HEAD=0.0)))

    def test_knee_off_the_grid_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit_load_line(synthetic_law(dict(KNOWN_LAW, I_KNEE=0.1)))

    def test_missing_or_garbled_points_fail(self):
        codes = synthetic_law()
        del codes[16]
        with self.assertRaises(model.ModelError):
            model.fit_load_line(codes)
        codes = synthetic_law()
        codes[4] = (codes[4][0], codes[4][1][:1])
        with self.assertRaises(model.ModelError):
            model.fit_load_line(codes)
        codes = synthetic_law()
        codes[8] = (float("nan"), codes[8][1])
        with self.assertRaises(model.ModelError):
            model.fit_load_line(codes)

    def test_law_codes_from_the_walk(self):
        values = {}
        for code, level in LEVELS.items():
            for load in (0.0, 0.1e-3, 0.3e-3, 1e-3, 2e-3, 4.5e-3, 10e-3, 20e-3):
                values[model.point_name("law" if load == 4.5e-3 else "line", code, 3.3, load)] = level + model.line_rise(KNOWN_LAW, load, level)
        codes = model.law_codes(values, 3.3)
        self.assertEqual(sorted(codes), [0, 4, 8, 16, 31])
        self.assertAlmostEqual(codes[0][0], 1.127, places=12)
        self.assertEqual(len(codes[16][1]), 7)
        self.assertEqual(len(codes[31][1]), 2)
        self.assertAlmostEqual(codes[31][1][0][1], model.line_rise(KNOWN_LAW, 0.0, 1.276), places=12)
        del values[model.point_name("line", 8, 3.3, 20e-3)]
        with self.assertRaises(model.ModelError):
            model.law_codes(values, 3.3)


class Logs(unittest.TestCase):
    def test_model_points(self):
        text = "\n".join(f"model_point {code} {1.1 + code / 1000:.9f}" for code in range(32))
        points = model.model_points("VCD info\n" + text)
        self.assertAlmostEqual(points[31], 1.131, places=9)

    def test_missing_point_fails(self):
        text = "\n".join(f"model_point {code} 1.2" for code in range(31))
        with self.assertRaises(model.ModelError):
            model.model_points(text)

    def test_garbled_point_fails(self):
        text = "\n".join(f"model_point {code} 1.2" for code in range(32)) + "\nmodel_point 3 x"
        with self.assertRaises(model.ModelError):
            model.model_points(text)

    def test_repeated_point_fails(self):
        text = "\n".join(f"model_point {code} 1.2" for code in range(32)) + "\nmodel_point 3 1.2"
        with self.assertRaises(model.ModelError):
            model.model_points(text)

    def test_values(self):
        log = "m_v_first = 1.161960000000e+00 from= 3.7e-04 to= 4.0e-04\nm_v_first = 1.161960123456e+00\nm_ilim = 4.3e-02\n"
        found = model.parse_values(log, ["v_first", "ilim"])
        self.assertAlmostEqual(found["v_first"], 1.161960123456, places=12)

    def test_missing_value_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_values("m_v_first = 1.2\n", ["v_first", "ilim"])

    def test_garbled_value_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_values("m_v_first = 1.2.3\n", ["v_first"])


if __name__ == "__main__":
    unittest.main()
