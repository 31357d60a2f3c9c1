#!/usr/bin/env python3
"""Model characterisation and comparison with the transistors"""

import cmath
import concurrent.futures
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402
import loopgain  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

VREF = 0.9
CODES = 32
BETA_MID = 249.0 / 332.0  # code 16 taps 249 of the string's 332 units
PROBE_CODES = (8, 24)
LINE_SUPPLIES = (3.0, 3.6)
COUT = 0.47e-6
RDIV = 83.0e3  # the string's design value, as in the model
SHORT_HOLD = 250e-6
SHORT_AVERAGE = 50e-6
SHORT_CONDUCTANCE = 10.0
# excess-phase fit band, relative to the loop's unity crossing
FIT_LOW = 0.1
FIT_HIGH = 2.0
POLE_GRID = [10 ** (4 + k / 40) for k in range(6 * 40 + 1)]  # 10 kHz to 10 GHz
FULL_LOAD = 20e-3
# load line: every code at no load and full load, and code 16 at both loads at 3.0 and 3.6 V
LINE_LOADS = (0.0, FULL_LOAD)
LINE_SUPPLIES_EXTRA = (3.0, 3.6)
# load-line law: its loads beside no load, at codes that span the output's range
LAW_CODES = (0, 4, 8, 16, 31)
LAW_LOADS = (0.1e-3, 0.3e-3, 1e-3, 2e-3, trim.TRIM_LOAD, 10e-3, FULL_LOAD)
# One DC sweep walks every point of the load line, so that only its first point needs an
# operating point from scratch, which takes about 7 s on the extracted leaves at typical.
# Each knot of the walk is reached in PATH_STEPS points. Some trim-pin steps still fall back
# to gmin stepping at any step tried (2 to 16 points a knot), and which ones changes with the
# corner and the step, so the walk makes as few code changes as it can.
PATH_STEPS = 2
LOAD_STEP = 0.5e-3
SUPPLY_STEP = 0.1


class ModelError(Exception):
    pass


def divider_law(v_first, v_second, codes=PROBE_CODES, vref=VREF):
    """OFFSET and STEP of beta(code) = BETA_MID - STEP (code - 16), VOUT = vref (1 + OFFSET) / beta."""
    for value in (v_first, v_second):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"output {value} V cannot give the divider law")
    first, second = codes
    if first == second:
        raise ModelError("the two codes are equal")
    # 1/V = (BETA_MID - STEP (c - 16)) / k, with k = vref (1 + OFFSET)
    a = (second - 16) / (second - first)
    b = (16 - first) / (second - first)
    inverse_mid = a / v_first + b / v_second  # 1/V at code 16, by linear interpolation
    k = BETA_MID / inverse_mid
    step = k * (1 / v_first - 1 / v_second) / (second - first)
    if step <= 0:
        raise ModelError("a higher code does not raise the output")
    return k / vref - 1, step


def law_output(code, offset, step, vref=VREF):
    return vref * (1 + offset) / (BETA_MID - step * (code - 16))


def first_below(frequency, magnitude, level):
    """Frequency where magnitude first falls to level, by log interpolation."""
    for index in range(len(frequency) - 1):
        high, low = magnitude[index], magnitude[index + 1]
        if high > level >= low:
            share = math.log(high / level) / math.log(high / low)
            return math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    raise ModelError(f"the loop gain never falls to {level:.4g}")


def fit_loop(frequency, gain):
    """T0, output pole and the two higher poles of T0 / ((1 + s/wo)(1 + s/w1)(1 + s/w2)).

    T0 is the gain at the lowest frequency and the output pole its -3 dB point. The two higher
    poles, lower first, fit the phase beyond the output pole's between a tenth of the unity
    crossing and twice it, on a grid of 40 points a decade and then 800 around its best point.
    """
    if len(frequency) != len(gain) or len(frequency) < 10:
        raise ModelError("too few loop points to fit")
    magnitude = [abs(value) for value in gain]
    t0 = magnitude[0]
    if t0 <= 1 or abs(math.degrees(cmath.phase(gain[0]))) > 5:
        raise ModelError("the loop gain at the lowest frequency is not a positive gain above 1")
    f_out = first_below(frequency, magnitude, t0 / math.sqrt(2))
    f_unity = first_below(frequency, magnitude, 1.0)
    band = [(f, value) for f, value in zip(frequency, gain) if FIT_LOW * f_unity <= f <= FIT_HIGH * f_unity]
    if len(band) < 5:
        raise ModelError("too few loop points around the unity crossing")
    # unwrap the phase along the band
    excess = []
    previous = None
    for f, value in band:
        phase = -math.degrees(cmath.phase(value))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        previous = phase
        excess.append((f, phase - math.degrees(math.atan(f / f_out))))
    def cost(low, high):
        return sum((math.degrees(math.atan(f / low) + math.atan(f / high)) - x) ** 2 for f, x in excess)

    # search the coarse grid, then a fine one around its best point
    best = min((cost(low, high), low, high) for i, low in enumerate(POLE_GRID) for high in POLE_GRID[i:])
    fine = [10 ** (k / 800) for k in range(-20, 21)]
    best = min((cost(best[1] * a, best[2] * b), best[1] * a, best[2] * b) for a in fine for b in fine)
    cost_value, f_first, f_gate = best
    f_first, f_gate = min(f_first, f_gate), max(f_first, f_gate)
    rms = math.sqrt(cost_value / len(excess))
    return {"t0": t0, "f_out": f_out, "f_unity": f_unity, "f_first": f_first, "f_gate": f_gate, "fit_rms_deg": rms}


def window_deck(root, header, netlist, windows, measures, extra=(), stop=None):
    """Transient deck that holds each window (code, vin, load) as the trim search does."""
    end = stop if stop is not None else trim.window_end(len(windows) - 1)
    lines = ["* jerboa-rail model characterisation"] + trim.circuit(root, header, netlist, windows, "vout_pin")
    lines += ["Vmeter vout_pin vout dc 0"] + list(extra)
    lines += [".save v(vout) v(xdut.gate) i(vmeter)", ".control", "set num_threads=1", "set numdgt=12", f"tran {trim.STEP:g} {end:.9g} uic"]
    for name, expression, start, finish in measures:
        lines += [
            f"let e_{name} = {expression}",
            f"meas tran m_{name} avg e_{name} from={start:.9g} to={finish:.9g}",
            f"print m_{name}",
        ]
    lines += [".endc", ".end"]
    return lines


def parse_values(log, names):
    """Values of lines 'm_NAME = NUMBER' that print writes, one for each name."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"m_(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"unreadable value in: {line.strip()}") from None
        if name in found:
            raise ModelError(f"value {name} printed twice")
        if not math.isfinite(value):
            raise ModelError(f"value {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"values missing from the log: {', '.join(missing)}")
    return found


def window_measure(name, number, expression="v(vout)"):
    finish = trim.window_end(number)
    return (name, expression, finish - trim.SETTLE, finish)


def char_run(root, header, netlist, folder, vdd):
    """Offset, step, line, pass VGS at the trim load and at 20 mA, and the short current."""
    windows = [(PROBE_CODES[0], vdd, trim.TRIM_LOAD), (PROBE_CODES[1], vdd, trim.TRIM_LOAD), (16, vdd, trim.TRIM_LOAD)]
    windows += [(16, vin, trim.TRIM_LOAD) for vin in LINE_SUPPLIES]
    windows += [(16, vdd, FULL_LOAD), (16, vdd, trim.TRIM_LOAD)]
    short_start = trim.window_end(len(windows) - 2)
    stop = short_start + SHORT_HOLD
    extra = [
        "* short of 0.1 Ohm with 1 us edges, as in the short bench",
        f"Vcontrol control 0 pwl(0 1n {short_start:.9g} 1n {short_start + 1e-6:.9g} {SHORT_CONDUCTANCE:g})",
        "Bshort vout 0 i = v(vout) * v(control)",
    ]
    measures = [
        window_measure("v_first", 0),
        window_measure("v_second", 1),
        window_measure("vgs_pass", 2, "v(xdut.gate)-v(vout)"),
        window_measure("v_low_supply", 3),
        window_measure("v_high_supply", 4),
        window_measure("vgs_full", 5, "v(xdut.gate)-v(vout)"),
        ("short_current", "i(vmeter)", stop - SHORT_AVERAGE, stop),
    ]
    log = spicerun.run(folder, "char", window_deck(root, header, netlist, windows, measures, extra, stop), "model", spicerun.RETRY_STEPS)
    return parse_values(log, [name for name, _, _, _ in measures])


def line_points(vdd):
    """Points (code, vin, load) of the load-line comparison."""
    points = [(code, vdd, load) for load in LINE_LOADS for code in range(CODES)]
    points += [(16, vin, load) for vin in LINE_SUPPLIES_EXTRA if vin != vdd for load in LINE_LOADS]
    return points


def point_name(kind, code, vin, load):
    return f"{kind}_c{code}_v{round(vin * 1000)}_i{round(load * 1e6)}"


def gray(number):
    return number ^ (number >> 1)


def walk(vdd):
    """Knots (code, vin, load, names) of the DC walk through the load-line and law points.

    The walk visits every code at no load and at full load, in Gray code order so that each
    step moves one trim pin, code 16 along the law's loads, and the law's other codes at the
    trim load. Loads move by at most LOAD_STEP and the supply by at most SUPPLY_STEP from
    knot to knot.
    """
    knots = []

    def go(code, vin, load, *kinds):
        if knots:
            _, vin_was, load_was, _ = knots[-1]
            count = max(math.ceil(abs(load - load_was) / LOAD_STEP - 1e-9), math.ceil(abs(vin - vin_was) / SUPPLY_STEP - 1e-9))
            for step in range(1, count):
                knots.append((code, vin_was + (vin - vin_was) * step / count, load_was + (load - load_was) * step / count, []))
        knots.append((code, vin, load, [point_name(kind, code, vin, load) for kind in kinds]))

    # no load from code 0 to code 16, the last of the Gray order, then code 16 along the law's loads
    rising = [gray(number) for number in range(CODES)]
    for code in rising:
        go(code, vdd, 0.0, "line")
    for load in LAW_LOADS:
        go(16, vdd, load, *(["law", "line"] if load == FULL_LOAD else ["law"]))

    # full load back to code 0, down to the trim load and back at the law's other codes
    for code in reversed(rising[:-1]):
        go(code, vdd, FULL_LOAD, "line")
        if code in LAW_CODES:
            go(code, vdd, trim.TRIM_LOAD, "law")
            go(code, vdd, FULL_LOAD)

    # code 16 at full load and no load at the other supplies
    go(16, vdd, FULL_LOAD)
    others = [vin for vin in LINE_SUPPLIES_EXTRA if vin != vdd]
    for vin in others:
        go(16, vin, FULL_LOAD, "line")
    for vin in reversed(others):
        go(16, vin, 0.0, "line")
    return knots


def pwl_of(values):
    """pwl(v(path), ...) through value k at path k, with only the knots around each change."""
    keep = [k for k in range(len(values)) if k in (0, len(values) - 1) or values[k] != values[k - 1] or values[k] != values[k + 1]]
    return "pwl(v(path), " + ", ".join(f"{k}, {values[k]:.9g}" for k in keep) + ")"


def walk_deck(root, header, netlist, knots):
    """DC sweep of the regulator in its tester fixture along the knots, printing each named point."""
    last = len(knots) - 1
    lines = [
        "* jerboa-rail model load line",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuit/jerboa_ldo.spice",
        f".include {root}/benches/fixture.spice",
        "Vpath path 0 dc 0",
        f"Bsupply source 0 v = {pwl_of([vin for _, vin, _, _ in knots])}",
        "Rsupply source vin 0.1",
        "Csupply vin 0 100n",
        "Xref vref 0 reference_held",
        "Ren vin en 1k",
        "Xcap vout 0 output_cap cout=0.47u",
        f"Bload load_set 0 v = {pwl_of([load for _, _, load, _ in knots])}",
        "Xload vout 0 load_set electronic_load",
        "Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo",
    ]
    for index, shift in zip((4, 3, 2, 1, 0), range(5)):
        levels = [vin * trim.bits(code)[shift] for code, vin, _, _ in knots]
        lines += [f"Btrim{index} pin{index} 0 v = {pwl_of(levels)}", f"Rtrim{index} pin{index} trim{index} 1k"]
    lines += [".control", "set num_threads=1", "set numdgt=12", f"dc Vpath 0 {last} {1 / PATH_STEPS:g}"]
    for number, (_, _, _, names) in enumerate(knots):
        for name in names:
            lines += [f"meas dc m_{name} find v(vout) at={number}", f"print m_{name}"]
    lines += [".endc", ".end"]
    return lines


def walk_run(root, header, netlist, folder, vdd):
    """Transistor outputs at every named point of the walk, by name."""
    knots = walk(vdd)
    names = [name for _, _, _, named in knots for name in named]
    log = spicerun.run(folder, "line", walk_deck(root, header, netlist, knots), "model")
    return parse_values(log, names)


def least_squares_2(columns, values):
    """Coefficients (a, b) minimising the sum of (a x + b y - value)^2 over rows (x, y)."""
    sxx = sum(x * x for x, _ in columns)
    sxy = sum(x * y for x, y in columns)
    syy = sum(y * y for _, y in columns)
    sxv = sum(x * v for (x, _), v in zip(columns, values))
    syv = sum(y * v for (_, y), v in zip(columns, values))
    determinant = sxx * syy - sxy * sxy
    if not abs(determinant) > 1e-12 * (sxx * syy):
        raise ModelError("the load-line fit is singular")
    return (sxv * syy - syv * sxy) / determinant, (syv * sxx - sxv * sxy) / determinant


def log_term(load, knee, trim_load=trim.TRIM_LOAD):
    return math.log((load + knee) / (trim_load + knee))


def droop_terms(points, knee):
    """Rows (-(I - I_TRIM), -ln((I + knee) / (I_TRIM + knee))) and the rises V(I) - V(I_TRIM)."""
    return [(trim.TRIM_LOAD - load, -log_term(load, knee)) for load, _ in points], [rise for _, rise in points]


def fit_code(points, knee):
    """Resistance and log slope (r, s) of one code's rises [(load, V(I) - V(I_TRIM))] at a knee."""
    columns, rises = droop_terms(points, knee)
    return least_squares_2(columns, rises)


def fit_cost(points, knee):
    columns, rises = droop_terms(points, knee)
    r, s = least_squares_2(columns, rises)
    return sum((r * x + s * y - v) ** 2 for (x, y), v in zip(columns, rises))


def fit_knee(points):
    """Knee current of one code's rises, on a grid of 40 a decade from 1 uA to 10 mA, then 400 a decade."""
    grid = [1e-6 * 10 ** (k / 40) for k in range(4 * 40 + 1)]
    best = min(range(len(grid)), key=lambda k: fit_cost(points, grid[k]))
    if best in (0, len(grid) - 1):
        raise ModelError(f"the load line has no knee between 1 uA and 10 mA (best at {grid[best]:.3g} A)")
    fine = [grid[best] * 10 ** (k / 400) for k in range(-10, 11)]
    return min(fine, key=lambda knee: fit_cost(points, knee))


def fit_load_line(codes):
    """Load-line parameters from {code: (V(I_TRIM), [(load, V(I) - V(I_TRIM))])} at the law's codes.

    The settled output of a code whose trim-load output is v lies
    -(R_LOAD + R_SLOPE (v - 1.2)) (I - I_TRIM) - (S_LOG + S_HEAD exp((1.2 - v) / V_HEAD)) ln((I + I_KNEE) / (I_TRIM + I_KNEE))
    above its trim-load output. The knee comes from code 16 alone, each code's resistance and log
    slope from its own rises, then R_LOAD and R_SLOPE by a straight line through the resistances,
    and the log slopes by S_LOG + S_HEAD exp((1.2 - v) / V_HEAD) on a grid of V_HEAD from 1 to
    100 mV at 100 a decade, with S_HEAD held at zero where it would come out negative.
    """
    if 16 not in codes or len(codes) < 3:
        raise ModelError("the load-line law needs code 16 and at least two more codes")
    for code, (level, points) in codes.items():
        if len(points) < (4 if code == 16 else 2) or not all(math.isfinite(x) for point in points for x in point) or not math.isfinite(level):
            raise ModelError(f"code {code} has too few or unreadable load-line points")
    knee = fit_knee(codes[16][1])
    levels, resistances, slopes = [], [], []
    for code in sorted(codes):
        level, points = codes[code]
        r, s = fit_code(points, knee)
        levels.append(level)
        resistances.append(r)
        slopes.append(s)
    if not slopes[sorted(codes).index(16)] > 0:
        raise ModelError("the output does not rise toward no load at code 16")
    r_load, r_slope = least_squares_2([(1.0, level - 1.2) for level in levels], resistances)

    def slope_fit(v_head):
        rows = [(1.0, math.exp((1.2 - level) / v_head)) for level in levels]
        s_log, s_head = least_squares_2(rows, slopes)
        if s_head < 0:
            s_log, s_head = sum(slopes) / len(slopes), 0.0
        cost = sum((s_log + s_head * y - s) ** 2 for (_, y), s in zip(rows, slopes))
        return cost, s_log, s_head

    grid = [1e-3 * 10 ** (k / 100) for k in range(2 * 100 + 1)]
    fits = [slope_fit(v_head) for v_head in grid]
    best = min(range(len(grid)), key=lambda k: fits[k][0])
    _, s_log, s_head = fits[best]
    return {"R_LOAD": r_load, "R_SLOPE": r_slope, "S_LOG": s_log, "S_HEAD": s_head, "V_HEAD": grid[best], "I_KNEE": knee}


def line_rise(parameters, load, level):
    """Settled output above the trim-load output at a load, by the load-line law."""
    resistance = parameters["R_LOAD"] + parameters["R_SLOPE"] * (level - 1.2)
    slope = parameters["S_LOG"] + parameters["S_HEAD"] * math.exp((1.2 - level) / parameters["V_HEAD"])
    return -resistance * (load - trim.TRIM_LOAD) - slope * log_term(load, parameters["I_KNEE"])


def law_codes(values, vdd):
    """{code: (V(I_TRIM), [(load, rise)])} of the law's points in the walk's values.

    Code 16 has the law's loads and each other law code its no load and full load.
    """
    def output(code, load):
        for kind in ("law", "line"):
            name = point_name(kind, code, vdd, load)
            if name in values:
                return values[name]
        raise ModelError(f"the walk has no point at code {code} and {load * 1e3:g} mA")

    codes = {}
    for code in LAW_CODES:
        loads = (0.0,) + (LAW_LOADS if code == 16 else (FULL_LOAD,))
        level = output(code, trim.TRIM_LOAD)
        codes[code] = (level, [(load, output(code, load) - level) for load in loads if load != trim.TRIM_LOAD])
    return codes


def largest_line_difference(points, model, transistors):
    """Largest |model - transistors| in mV over the load-line points, and its point."""
    if not points or len(model) != len(points) or len(transistors) != len(points):
        raise ModelError("the load-line runs do not cover the same points")
    worst = max(range(len(points)), key=lambda k: abs(model[k] - transistors[k]))
    return 1000 * abs(model[worst] - transistors[worst]), points[worst]


def compared_windows(vdd):
    """The 32 codes at the trim load."""
    return [(code, vdd, trim.TRIM_LOAD) for code in range(CODES)]


def model_order(points):
    """Indices of the load-line points in the order the model holds them.

    The no-load points come first with the output rising, because the model's output falls
    through the divider alone with no load, and then the loaded ones.
    """
    unloaded = sorted((k for k, (_, _, load) in enumerate(points) if load == 0.0), key=lambda k: points[k][:2])
    return unloaded + [k for k, (_, _, load) in enumerate(points) if load != 0.0]


def codes_run(root, header, netlist, folder, windows):
    measures = [window_measure(f"window{number}", number) for number in range(len(windows))]
    log = spicerun.run(folder, "codes", window_deck(root, header, netlist, windows, measures), "model", spicerun.RETRY_STEPS)
    values = parse_values(log, [name for name, _, _, _ in measures])
    return [values[f"window{number}"] for number in range(len(windows))]


def loop_run(root, header, netlist, folder):
    loop_folder = os.path.join(folder, "loop")
    os.makedirs(loop_folder, exist_ok=True)
    parameters = [f".param iload={trim.TRIM_LOAD:g}", f".param cout={COUT:g}"]
    acbench.small_signal(os.path.join(root, "benches", "loop.sp"), parameters, header, netlist, loop_folder, from_op=True)
    frequency, gain, _ = loopgain.loop_data(os.path.join(loop_folder, "loop_v.dat"), os.path.join(loop_folder, "loop_i.dat"))
    return fit_loop(frequency, gain)


def parameters_of(char, loop, vdd):
    offset, step = divider_law(char["v_first"], char["v_second"])
    line = (char["v_high_supply"] - char["v_low_supply"]) / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0])
    g_out = 2 * math.pi * loop["f_out"] * COUT - 1 / RDIV
    if g_out <= 0:
        raise ModelError("the output pole gives no output conductance")
    if char["short_current"] <= 0:
        raise ModelError("the short drew no current")
    if char["vgs_full"] <= char["vgs_pass"]:
        raise ModelError("the pass VGS does not rise with the load")
    g_pass = (FULL_LOAD - trim.TRIM_LOAD) / (char["vgs_full"] - char["vgs_pass"])
    return {
        "OFFSET": offset,
        "STEP": step,
        "LINE": line,
        "VIN_SET": vdd,
        "I_TRIM": trim.TRIM_LOAD,
        "T0": loop["t0"],
        "G_OUT": g_out,
        "F_FIRST": loop["f_first"],
        "F_GATE": loop["f_gate"],
        "VGS_PASS": char["vgs_pass"],
        "G_PASS": g_pass,
        "ILIM": char["short_current"],
    }


SOURCES = {
    "OFFSET": "codes 8 and 24 at the trim load, run char",
    "STEP": "codes 8 and 24 at the trim load, run char",
    "LINE": "code 16 at 3.0 and 3.6 V, run char",
    "VIN_SET": "supply of the corner",
    "I_TRIM": "trim load of the tester condition",
    "T0": "loop gain at the lowest frequency, run loop/small_signal",
    "G_OUT": "2 pi f_out 0.47 uF - 1/RDIV, f_out the loop gain's -3 dB point, run loop/small_signal",
    "F_FIRST": "excess phase of the loop gain, run loop/small_signal",
    "F_GATE": "excess phase of the loop gain, run loop/small_signal",
    "VGS_PASS": "pass VGS at code 16 and the trim load, run char",
    "G_PASS": "15.5 mA over the pass VGS from the trim load to 20 mA, run char",
    "ILIM": "settled short of 0.1 Ohm, run char",
    "R_LOAD": "load-line law on codes 0, 4, 8, 16 and 31, run line",
    "R_SLOPE": "load-line law on codes 0, 4, 8, 16 and 31, run line",
    "S_LOG": "load-line law on codes 0, 4, 8, 16 and 31, run line",
    "S_HEAD": "load-line law on codes 0, 4, 8, 16 and 31, run line",
    "V_HEAD": "load-line law on codes 0, 4, 8, 16 and 31, run line",
    "I_KNEE": "load-line law, code 16 from 0 to 20 mA, run line",
}


def params_text(parameters, corner):
    lines = [
        f"// jerboa-rail model parameters, corner {corner}",
        "// Written by benches/model.py (bench model) from simulations of the extracted core, pass",
        "// group and divider. model/typical/jerboa_params.svh is this file from the typical corner,",
        "// copied by make model-typical. Do not edit; run the bench again.",
    ]
    for name, value in parameters.items():
        lines.append(f"`define JERBOA_{name} {value:.9e}  // {SOURCES[name]}")
    return "\n".join(lines) + "\n"


def run_model(root, folder, windows, name="windows"):
    """Model outputs in the windows, from Icarus."""
    path = os.path.join(folder, f"{name}.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{code} {vin!r} {load!r}\n" for code, vin, load in windows)
    binary = os.path.join(folder, f"model_{name}")
    compile_command = [
        "iverilog", "-g2012", "-I", folder, "-o", binary,
        f"-Pjerboa_windows_tb.RAMP_NS={trim.RAMP * 1e9!r}", f"-Pjerboa_windows_tb.HOLD_NS={trim.HOLD * 1e9!r}",
        f"-Pjerboa_windows_tb.SETTLE_NS={trim.SETTLE * 1e9!r}",
        os.path.join(root, "model", "jerboa_ldo.sv"), os.path.join(root, "model", "jerboa_windows_tb.sv"),
    ]
    for command in (compile_command, ["vvp", "-n", binary, f"+windows={path}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "icarus.log"), "a") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"{command[0]} exited with {result.returncode}, see icarus.log")
    return model_points(result.stdout, len(windows))


def model_points(text, count=CODES):
    """Lines 'model_point WINDOW VOLTS' of the model run, one for each of count windows."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("model_point"):
            continue
        match = re.fullmatch(r"model_point (\d+) (\S+)", line.strip())
        if not match:
            raise ModelError(f"unreadable line: {line.strip()}")
        window = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"unreadable value in: {line.strip()}") from None
        if not math.isfinite(value) or window in found or window >= count:
            raise ModelError(f"bad model point: {line.strip()}")
        found[window] = value
    if sorted(found) != list(range(count)):
        raise ModelError(f"the model did not print all {count} windows")
    return [found[window] for window in range(count)]


def largest_difference(model, transistors):
    """Largest |model - transistors| in mV and its code."""
    if len(model) != CODES or len(transistors) != CODES:
        raise ModelError("both runs need all 32 codes")
    code = max(range(CODES), key=lambda c: abs(model[c] - transistors[c]))
    return 1000 * abs(model[code] - transistors[code]), code


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (spicerun.RunError, KeyError, ValueError) as error:
        print(f"model: no corner to run at: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    windows = compared_windows(vdd)
    points = line_points(vdd)
    try:
        # run the long code sweep beside the characterisation and the DC walk
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            codes = pool.submit(codes_run, root, header, netlist, folder, windows)
            char = char_run(root, header, netlist, folder, vdd)
            loop = loop_run(root, header, netlist, folder)
            walked = walk_run(root, header, netlist, folder, vdd)
            transistors = codes.result()
        parameters = parameters_of(char, loop, vdd)
        law_points = law_codes(walked, vdd)
        parameters.update(fit_load_line(law_points))
        with open(os.path.join(folder, "jerboa_params.svh"), "w") as handle:
            handle.write(params_text(parameters, corner))
        model = run_model(root, folder, windows)
        error_mv, worst = largest_difference(model, transistors)
        order = model_order(points)
        held = run_model(root, folder, [points[k] for k in order], "line")
        line_model = [0.0] * len(points)
        for k, value in zip(order, held):
            line_model[k] = value
        line_transistors = [walked[point_name("line", *point)] for point in points]
        line_mv, line_worst = largest_line_difference(points, line_model, line_transistors)
        law_fit_mv = 1000 * max(abs(line_rise(parameters, load, level) - rise)
                                for level, rises in law_points.values() for load, rise in rises)
    except (ModelError, spicerun.RunError, acbench.BenchError, loopgain.LoopDataError, trim.TrimError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: parameters in {os.path.join(folder, 'jerboa_params.svh')}, from the extracted core at {corner}")
    for number, (code, vin, load) in enumerate(windows):
        print(f"model: code {code:2d} at {vin:g} V and {load * 1e3:g} mA: transistors {transistors[number]:.6f} V "
              f"model {model[number]:.6f} V difference {1000 * (model[number] - transistors[number]):+.3f} mV")
    for number, (code, vin, load) in enumerate(points):
        print(f"model: load line, code {code:2d} at {vin:g} V and {load * 1e3:g} mA: transistors {line_transistors[number]:.6f} V "
              f"model {line_model[number]:.6f} V difference {1000 * (line_model[number] - line_transistors[number]):+.3f} mV")
    print(f"model: load line, worst at code {line_worst[0]}, {line_worst[1]:g} V and {line_worst[2] * 1e3:g} mA")
    print(f"offset_pct = {100 * parameters['OFFSET']:.5f}")
    print(f"step_per_code = {parameters['STEP']:.6e}")
    print(f"line_mv_per_v = {1000 * parameters['LINE']:.5f}")
    print(f"t0_db = {20 * math.log10(parameters['T0']):.4f}")
    print(f"f_out_hz = {loop['f_out']:.6g}")
    print(f"g_out_ms = {1000 * parameters['G_OUT']:.5f}")
    print(f"f_first_hz = {parameters['F_FIRST']:.6g}")
    print(f"f_gate_hz = {parameters['F_GATE']:.6g}")
    print(f"fit_rms_deg = {loop['fit_rms_deg']:.4f}")
    print(f"vgs_pass_v = {parameters['VGS_PASS']:.5f}")
    print(f"g_pass_ms = {1000 * parameters['G_PASS']:.4f}")
    print(f"ilim_ma = {1000 * parameters['ILIM']:.4f}")
    print(f"r_load_mohm = {1000 * parameters['R_LOAD']:.4f}")
    print(f"r_slope_mohm_per_v = {1000 * parameters['R_SLOPE']:.4f}")
    print(f"s_log_mv = {1000 * parameters['S_LOG']:.5f}")
    print(f"s_head_mv = {1000 * parameters['S_HEAD']:.5f}")
    print(f"v_head_mv = {1000 * parameters['V_HEAD']:.4f}")
    print(f"i_knee_ua = {1e6 * parameters['I_KNEE']:.4f}")
    print(f"law_fit_mv = {law_fit_mv:.4f}")
    print(f"load_line_error_mv = {line_mv:.4f}")
    print(f"worst_code = {worst}")
    print(f"max_error_mv = {error_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
