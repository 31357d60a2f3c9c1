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
# Windows beyond the 32 codes are compared and printed, but are not part of the model_match
# figure. The first pulls the output down from code 31 with a load, because the regulator
# cannot sink and a falling output with no load would still be settling.
EXTRA_WINDOWS = ((16, None, 20e-3), (16, None, 0.0), (16, 3.0, 20e-3), (16, 3.6, 0.0))
FULL_LOAD = 20e-3
# ready's comparator on a forced output at code 16, as fractions of vref / BETA_MID
THRESHOLD_SPAN = (0.80, 0.99)
THRESHOLD_STEP = 1e-3
FLOOR_SPAN = (0.9, 0.55)
FLOOR_STEP = 2e-3
DISCHARGE_LEVELS = [round(0.05 * k, 2) for k in range(1, 25)]  # 50 mV to 1.2 V
VIN_ON_LOW = 0.9
VIN_ON_STEP = 0.02
VIN_ON_CURRENT = 1e-3
# An output held at 0 V draws the current limit at the corner's supply. An operating point at
# a lower supply found a state that drew a fraction of it, so the sweep starts at the corner's
# supply and fails on a start below this.
VIN_ON_START_CURRENT = 10e-3
# wake from en at 1 uF and 10 mA, as in the power bench
WAKE_COUT = 1e-6
WAKE_LOAD = 10e-3
EN_AT = 10e-6
EN_EDGE = 1e-6
WAKE_SPAN = 340e-6
FINAL_AVERAGE = 20e-6
SLOPE_LEVELS = (0.2, 0.7)
# An operating point that needed a transient to settle leaves the soft-start ramp low, so the
# short waits until any wake from it has ended.
SHORT_AT = 300e-6
READY_WAIT = 10e-6
POWER_FIGURES = ("wake_us", "ready_after_us", "overshoot_pct", "fall_v", "rise_v", "discharge_ms", "short_ready_us")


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


def includes(root, header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuit/jerboa_ldo.spice",
        f".include {root}/benches/fixture.spice",
    ]


def measure_lines(names):
    return [f"print m_{name}" for name in names]


def points_windows(vdd):
    """The compared windows, then code 16 at the trim load at each end of the supply."""
    return compared_windows(vdd) + [(16, vin, trim.TRIM_LOAD) for vin in LINE_SUPPLIES]


def points_deck(root, header, netlist, windows):
    """One transient that holds each window (code, vin, load) as the trim search does, from the
    operating point of the first, with the output averaged over the end of each window and the
    pass VGS over the ends of code 16's windows at the trim load and at full load."""
    end = trim.window_end(len(windows) - 1)
    lines = ["* jerboa-rail model points"] + trim.circuit(root, header, netlist, windows, "vout_pin", settled=True)
    lines += [
        "Vmeter vout_pin vout dc 0",
        ".save v(vout) v(xdut.gate)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {trim.STEP:g} {end:.9g}",
        "meas tran m_op_vout find v(vout) at=0",
        "let e_vgs = v(xdut.gate) - v(vout)",
    ]
    names = ["op_vout"]
    for number in range(len(windows)):
        finish = trim.window_end(number)
        lines.append(f"meas tran m_window{number} avg v(vout) from={finish - trim.SETTLE:.9g} to={finish:.9g}")
        names.append(f"window{number}")
    for name, number in (("vgs_pass", 16), ("vgs_full", CODES)):
        finish = trim.window_end(number)
        lines.append(f"meas tran m_{name} avg e_vgs from={finish - trim.SETTLE:.9g} to={finish:.9g}")
        names.append(name)
    lines += measure_lines(names) + [".endc", ".end"]
    return lines, names


def points_run(root, header, netlist, folder, vdd):
    """Settled outputs of the compared windows, and the values of the divider law, LINE and
    the pass device."""
    windows = points_windows(vdd)
    lines, names = points_deck(root, header, netlist, windows)
    log = spicerun.run(folder, "points", lines, "model", spicerun.RETRY_STEPS)
    values = parse_values(log, names)
    outputs = [values[f"window{number}"] for number in range(len(windows))]
    for number, volts in enumerate(outputs):
        if not trim.VALID[0] <= volts <= trim.VALID[1]:
            raise ModelError(f"window {number} at {volts} V is not a regulating state")
    # a point in the dead or parked state reads far from the first window (failure note F-32)
    if abs(values["op_vout"] - outputs[0]) > trim.OP_MATCH_V:
        raise ModelError(f"the operating point gave {values['op_vout']} V against {outputs[0]} V settled "
                         "in the first window: it is not the regulating state")
    line_low, line_high = outputs[-len(LINE_SUPPLIES):]
    char = {
        "v_first": outputs[PROBE_CODES[0]],
        "v_second": outputs[PROBE_CODES[1]],
        "vgs_pass": values["vgs_pass"],
        "v_low_supply": line_low,
        "v_high_supply": line_high,
        "vgs_full": values["vgs_full"],
    }
    return outputs[:-len(LINE_SUPPLIES)], char


def ready_deck(root, header, netlist, vdd):
    """DC sweeps of a forced output at code 16: ready's thresholds, vref's floor, the discharge
    current with en low and the supply at which an output held at 0 V first draws current."""
    nominal = VREF / BETA_MID
    low, high = (fraction * nominal for fraction in THRESHOLD_SPAN)
    half = vdd / 2
    lines = ["* jerboa-rail ready and off state"] + includes(root, header, netlist) + [
        f"Vsupply vin 0 dc {vdd:g}",
        f"Vreference vref_source 0 dc {VREF:g}",
        "Rreference vref_source vref 10k",
        "Venable_set enable_set 0 dc 1",
        "Benable enable 0 v = v(vin) * v(enable_set)",
        "Renable enable en 1k",
        "Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16",
        f"Vforce vout 0 dc {nominal:.9g}",
        "Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 ready jerboa_ldo",
        "Xready ready 0 ready_load",
        ".save v(ready) i(vforce)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        # thresholds, rising then falling
        f"dc vforce {low:.9g} {high:.9g} {THRESHOLD_STEP:g}",
        f"meas dc m_rise_v when v(ready)={half:g} rise=1",
        "print m_rise_v",
        f"dc vforce {high:.9g} {low:.9g} {-THRESHOLD_STEP:g}",
        f"meas dc m_fall_v when v(ready)={half:g} fall=1",
        "print m_fall_v",
        # The floor sweep falls from vref's level, since an operating point at a low vref
        # needed a transient to settle.
        f"alter vforce dc={nominal:.9g}",
        f"dc vreference {FLOOR_SPAN[0]:g} {FLOOR_SPAN[1]:g} {-FLOOR_STEP:g}",
        f"meas dc m_floor_v when v(ready)={half:g} fall=1",
        "print m_floor_v",
        # discharge current with en low
        f"alter vreference dc={VREF:g}",
        "alter venable_set dc=0",
        f"dc vforce {DISCHARGE_LEVELS[0]:g} {DISCHARGE_LEVELS[-1]:g} {DISCHARGE_LEVELS[1] - DISCHARGE_LEVELS[0]:g}",
    ]
    lines += [f"meas dc m_off{number} find i(vforce) at={level:g}" for number, level in enumerate(DISCHARGE_LEVELS)]
    lines += measure_lines([f"off{number}" for number in range(len(DISCHARGE_LEVELS))])
    lines += [
        # supply at which an output held at 0 V draws current, falling from the corner's supply
        "alter venable_set dc=1",
        "alter vforce dc=0",
        f"dc vsupply {vdd:g} {VIN_ON_LOW:g} {-VIN_ON_STEP:g}",
        f"meas dc m_vin_on_start find i(vforce) at={vdd:g}",
        f"meas dc m_vin_on when i(vforce)={VIN_ON_CURRENT:g} fall=1",
        "print m_vin_on_start",
        "print m_vin_on",
        ".endc",
        ".end",
    ]
    return lines


READY_NAMES = ["rise_v", "fall_v", "floor_v", "vin_on_start", "vin_on"] + [f"off{number}" for number in range(len(DISCHARGE_LEVELS))]


def ready_run(root, header, netlist, folder, vdd):
    log = spicerun.run(folder, "ready", ready_deck(root, header, netlist, vdd), "model")
    values = parse_values(log, READY_NAMES)
    if values["vin_on_start"] < VIN_ON_START_CURRENT:
        raise ModelError(f"an output held at 0 V draws {1e3 * values['vin_on_start']:.3f} mA at {vdd:g} V: "
                         "the sweep did not start from the running state")
    # i(vforce) is positive when the macro drives the forced output, so it draws the negative
    seconds, resistance = discharge_fit(DISCHARGE_LEVELS, [-values[f"off{number}"] for number in range(len(DISCHARGE_LEVELS))],
                                        WAKE_COUT)
    return {"rise_v": values["rise_v"], "fall_v": values["fall_v"], "floor_v": values["floor_v"],
            "vin_on": values["vin_on"], "discharge_s": seconds, "discharge_ohm": resistance}


def wake_deck(root, header, netlist, vdd):
    """en raised at EN_AT from the operating point with en low, 1 uF and 10 mA, as in the power bench."""
    stop = EN_AT + WAKE_SPAN
    half = vdd / 2
    lines = ["* jerboa-rail model wake"] + includes(root, header, netlist) + [
        f"Xsupply vin 0 supply_held level={vdd:g}",
        "Xref vref 0 reference_held",
        f"Venable enable 0 pwl(0 0 {EN_AT:.9g} 0 {EN_AT + EN_EDGE:.9g} {vdd:g})",
        "Renable enable en 1k",
        "Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16",
        f"Xcap vout 0 output_cap cout={WAKE_COUT:g}",
        f"Vset set 0 dc {WAKE_LOAD:g}",
        "Xload vout 0 set electronic_load",
        "Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 ready jerboa_ldo",
        "Xready ready 0 ready_load",
        ".save v(vout) v(ready) v(en)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {trim.STEP:g} {stop:.9g}",
        f"meas tran m_final avg v(vout) from={stop - FINAL_AVERAGE:.9g} to={stop:.9g}",
        f"meas tran m_t_en when v(en)={half:g} rise=1",
        f"let level_low = {SLOPE_LEVELS[0]:g} * m_final",
        f"let level_high = {SLOPE_LEVELS[1]:g} * m_final",
        "let level_within = 0.99 * m_final",
        "meas tran m_t_low when v(vout)=$&level_low rise=1",
        "meas tran m_t_high when v(vout)=$&level_high rise=1",
        "meas tran m_t_within when v(vout)=$&level_within rise=1",
        f"meas tran m_t_ready when v(ready)={half:g} rise=1",
        f"meas tran m_peak max v(vout) from={EN_AT:.9g} to={stop:.9g}",
    ]
    lines += measure_lines(WAKE_NAMES) + [".endc", ".end"]
    return lines


WAKE_NAMES = ["final", "t_en", "t_low", "t_high", "t_within", "t_ready", "peak"]


def wake_run(root, header, netlist, folder, vdd):
    log = spicerun.run(folder, "wake", wake_deck(root, header, netlist, vdd), "model", spicerun.RETRY_STEPS)
    return wake_figures(parse_values(log, WAKE_NAMES), vdd)


def short_deck(root, header, netlist, vdd):
    """A short of 0.1 Ohm with a 1 us edge at SHORT_AT, from the regulating operating point at
    code 16 and the trim load, as in the short bench."""
    stop = SHORT_AT + SHORT_HOLD
    lines = ["* jerboa-rail model short"]
    lines += trim.circuit(root, header, netlist, [(16, vdd, trim.TRIM_LOAD)], "vout_pin", settled=True)
    lines += [
        "Vmeter vout_pin vout dc 0",
        f"Vcontrol control 0 pwl(0 0 {SHORT_AT:.9g} 0 {SHORT_AT + 1e-6:.9g} {SHORT_CONDUCTANCE:g})",
        "Bshort vout 0 i = v(vout) * v(control)",
        ".save v(vout) v(ready) i(vmeter)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {trim.STEP:g} {stop:.9g}",
        "meas tran m_op_vout find v(vout) at=0",
        f"meas tran m_ready_before avg v(ready) from={SHORT_AT - READY_WAIT:.9g} to={SHORT_AT:.9g}",
        f"meas tran m_short_current avg i(vmeter) from={stop - SHORT_AVERAGE:.9g} to={stop:.9g}",
        f"meas tran m_t_ready when v(ready)={vdd / 2:g} fall=1",
    ]
    lines += measure_lines(SHORT_NAMES) + [".endc", ".end"]
    return lines


SHORT_NAMES = ["op_vout", "ready_before", "short_current", "t_ready"]


def short_run(root, header, netlist, folder, vdd):
    log = spicerun.run(folder, "short", short_deck(root, header, netlist, vdd), "model", spicerun.RETRY_STEPS)
    values = parse_values(log, SHORT_NAMES)
    if not trim.VALID[0] <= values["op_vout"] <= trim.VALID[1]:
        raise ModelError(f"the short starts from {values['op_vout']} V, not a regulating state")
    if values["ready_before"] < 0.9 * vdd:
        raise ModelError(f"ready reads {values['ready_before']} V before the short")
    if values["t_ready"] <= SHORT_AT:
        raise ModelError("ready fell before the short")
    return {"short_current": values["short_current"], "short_ready_s": values["t_ready"] - SHORT_AT}


def discharge_fit(levels, currents, cout):
    """Time to discharge cout from the highest level to the lowest, and the resistance that does
    it in the same time, from the current drawn at each level.

    The time is cout times the integral of v / i over ln v, which holds its trapezoids exact
    for a resistor.
    """
    if len(levels) != len(currents) or len(levels) < 2:
        raise ModelError("the discharge needs a current at each of two or more levels")
    for level, current in zip(levels, currents):
        if not (math.isfinite(level) and math.isfinite(current)) or level <= 0 or current <= 0:
            raise ModelError(f"the discharge draws {current} A at {level} V")
    if any(higher <= lower for lower, higher in zip(levels, levels[1:])):
        raise ModelError("the discharge levels do not rise")
    ratios = [level / current for level, current in zip(levels, currents)]
    logs = [math.log(level) for level in levels]
    integral = sum(0.5 * (ratios[k] + ratios[k + 1]) * (logs[k + 1] - logs[k]) for k in range(len(levels) - 1))
    seconds = cout * integral
    return seconds, integral / (logs[-1] - logs[0])


def wake_figures(values, vdd):
    """Ramp slope, delay and headroom, and the wake figures, from the wake run's times.

    The output follows the ramp, so its slope between two shares of the final value is the
    ramp's, and the line through them meets 0 V a delay after en. ready rises when the soft
    start ends, with that line RAMP_HEADROOM below vin.
    """
    missing = [name for name in WAKE_NAMES if name not in values]
    if missing:
        raise ModelError(f"the wake lacks {', '.join(missing)}")
    final, t_en = values["final"], values["t_en"]
    if final <= 0:
        raise ModelError("the wake ends with no output")
    times = [t_en, values["t_low"], values["t_high"], values["t_within"]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError("the wake's times are out of order: " + ", ".join(f"{t:.6g}" for t in times))
    if values["t_ready"] <= values["t_within"]:
        raise ModelError("ready rose before the output came within 1%")
    slope = (SLOPE_LEVELS[1] - SLOPE_LEVELS[0]) * final / (values["t_high"] - values["t_low"])
    start = values["t_low"] - SLOPE_LEVELS[0] * final / slope
    headroom = vdd - slope * (values["t_ready"] - start)
    if not 0 < headroom < vdd:
        raise ModelError(f"the ramp ends {headroom} V below vin")
    return {
        "slope": slope,
        "delay": start - t_en,
        "headroom": headroom,
        "wake_s": values["t_within"] - t_en,
        "ready_s": values["t_ready"] - t_en,
        "overshoot": (values["peak"] - final) / final,
    }


def compared_windows(vdd):
    """The 32 codes at the trim load, then the extra windows."""
    windows = [(code, vdd, trim.TRIM_LOAD) for code in range(CODES)]
    windows += [(code, vdd if vin is None else vin, load) for code, vin, load in EXTRA_WINDOWS]
    return windows


def loop_run(root, header, netlist, folder):
    loop_folder = os.path.join(folder, "loop")
    os.makedirs(loop_folder, exist_ok=True)
    parameters = [f".param iload={trim.TRIM_LOAD:g}", f".param cout={COUT:g}"]
    acbench.small_signal(os.path.join(root, "benches", "loop.sp"), parameters, header, netlist, loop_folder, from_op=True)
    frequency, gain, _ = loopgain.loop_data(os.path.join(loop_folder, "loop_v.dat"), os.path.join(loop_folder, "loop_i.dat"))
    return fit_loop(frequency, gain)


def parameters_of(char, loop, power, vdd):
    """Model parameters from the points, short and loop runs (char, loop) and the ready and wake
    runs (power)."""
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

    # ready's thresholds over the divider law's output at code 16, which the model scales by code
    reference = law_output(16, offset, step)
    rise, fall = power["rise_v"] / reference, power["fall_v"] / reference
    if not 0 < fall < rise < 1:
        raise ModelError(f"ready's thresholds {fall:.5f} (falling) and {rise:.5f} (rising) are not "
                         "below one and apart the right way")
    if not 0 < power["floor_v"] < VREF:
        raise ModelError(f"vref's floor at {power['floor_v']} V does not lie below vref")
    if not 0 < power["vin_on"] < vdd:
        raise ModelError(f"the output draws current only from {power['vin_on']} V of supply")
    if not 0 < power["discharge_ohm"] < RDIV:
        raise ModelError(f"the discharge of {power['discharge_ohm']} Ohm is no stronger than the divider")
    if power["slope"] <= 0:
        raise ModelError("the soft start does not rise")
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
        "RAMP_SLOPE": power["slope"],
        "RAMP_DELAY": power["delay"],
        "RAMP_HEADROOM": power["headroom"],
        "VREF_FLOOR": power["floor_v"],
        "READY_RISE": rise,
        "READY_FALL": fall,
        "R_OFF": 1 / (1 / power["discharge_ohm"] - 1 / RDIV),
        "VIN_ON": power["vin_on"],
    }


SOURCES = {
    "OFFSET": "codes 8 and 24 at the trim load, run points",
    "STEP": "codes 8 and 24 at the trim load, run points",
    "LINE": "code 16 at 3.0 and 3.6 V and the trim load, run points",
    "VIN_SET": "supply of the corner",
    "I_TRIM": "trim load of the tester condition",
    "T0": "loop gain at the lowest frequency, run loop/small_signal",
    "G_OUT": "2 pi f_out 0.47 uF - 1/RDIV, f_out the loop gain's -3 dB point, run loop/small_signal",
    "F_FIRST": "excess phase of the loop gain, run loop/small_signal",
    "F_GATE": "excess phase of the loop gain, run loop/small_signal",
    "VGS_PASS": "pass VGS at code 16 and the trim load, run points",
    "G_PASS": "15.5 mA over the pass VGS from the trim load to 20 mA, run points",
    "ILIM": "settled short of 0.1 Ohm, run short",
    "RAMP_SLOPE": "output slope from 20 to 70% of its final value, en raised at 1 uF and 10 mA, run wake",
    "RAMP_DELAY": "en to where that slope's line leaves 0 V, run wake",
    "RAMP_HEADROOM": "vin less that line at ready's rise, run wake",
    "VREF_FLOOR": "falling vref at ready's fall, output held at code 16, run ready",
    "READY_RISE": "rising output at ready's rise over the divider law at code 16, runs ready and points",
    "READY_FALL": "falling output at ready's fall over the divider law at code 16, runs ready and points",
    "R_OFF": "beside RDIV, discharges 1 uF from 1.2 V to 50 mV in the time of the en-low current, run ready",
    "VIN_ON": "supply falling from the corner's where an output held at 0 V draws 1 mA, run ready",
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


def run_model(root, folder, windows):
    """Model outputs in the windows, from Icarus."""
    path = os.path.join(folder, "windows.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{code} {vin!r} {load!r}\n" for code, vin, load in windows)
    binary = os.path.join(folder, "model_windows")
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


def run_power(root, folder, vdd):
    """The model's figures on the power-mode cases, from Icarus."""
    binary = os.path.join(folder, "model_power")
    compile_command = [
        "iverilog", "-g2012", "-I", folder, "-o", binary, f"-Pjerboa_power_tb.VIN={vdd!r}",
        f"-Pjerboa_power_tb.EN_NS={EN_AT * 1e9!r}", f"-Pjerboa_power_tb.WAKE_NS={WAKE_SPAN * 1e9!r}",
        os.path.join(root, "model", "jerboa_ldo.sv"), os.path.join(root, "model", "jerboa_power_tb.sv"),
    ]
    for command in (compile_command, ["vvp", "-n", binary]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "icarus.log"), "a") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"{command[0]} exited with {result.returncode}, see icarus.log")
    return model_figures(result.stdout)


def model_figures(text, names=POWER_FIGURES):
    """Lines 'model_figure NAME VALUE' of the model's power run, one for each name."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("model_figure"):
            continue
        match = re.fullmatch(r"model_figure (\w+) (\S+)", line.strip())
        if not match:
            raise ModelError(f"unreadable line: {line.strip()}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"unreadable value in: {line.strip()}") from None
        if not math.isfinite(value) or name in found or name not in names:
            raise ModelError(f"bad model figure: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"figures missing from the model run: {', '.join(missing)}")
    return found


def power_table(transistors, model):
    """Rows (figure, transistors, model, unit) of the power-mode comparison."""
    return [
        ("ready's rising threshold", transistors["rise_v"], model["rise_v"], "V"),
        ("ready's falling threshold", transistors["fall_v"], model["fall_v"], "V"),
        ("wake to within 1%, 1 uF and 10 mA", 1e6 * transistors["wake_s"], model["wake_us"], "us"),
        ("ready after en", 1e6 * transistors["ready_s"], model["ready_after_us"], "us"),
        ("overshoot of the wake", 100 * transistors["overshoot"], model["overshoot_pct"], "%"),
        ("discharge of 1 uF to 50 mV, en low", 1e3 * transistors["discharge_s"], model["discharge_ms"], "ms"),
        ("ready's fall after a short of 0.1 Ohm", 1e6 * transistors["short_ready_s"], model["short_ready_us"], "us"),
    ]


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
    try:
        # the ngspice runs, two at a time
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            points = pool.submit(points_run, root, header, netlist, folder, vdd)
            ready = pool.submit(ready_run, root, header, netlist, folder, vdd)
            wake = pool.submit(wake_run, root, header, netlist, folder, vdd)
            short = pool.submit(short_run, root, header, netlist, folder, vdd)
            loop = pool.submit(loop_run, root, header, netlist, folder)
            transistors, char = points.result()
            power = {**ready.result(), **wake.result(), **short.result()}
            char["short_current"] = power["short_current"]
            loop = loop.result()
        parameters = parameters_of(char, loop, power, vdd)
        with open(os.path.join(folder, "jerboa_params.svh"), "w") as handle:
            handle.write(params_text(parameters, corner))
        model = run_model(root, folder, windows)
        error_mv, worst = largest_difference(model[:CODES], transistors[:CODES])
        figures = run_power(root, folder, vdd)
    except (ModelError, spicerun.RunError, acbench.BenchError, loopgain.LoopDataError, trim.TrimError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: parameters in {os.path.join(folder, 'jerboa_params.svh')}, from the transistors at {corner}")
    for number, (code, vin, load) in enumerate(windows):
        print(f"model: code {code:2d} at {vin:g} V and {load * 1e3:g} mA: transistors {transistors[number]:.6f} V "
              f"model {model[number]:.6f} V difference {1000 * (model[number] - transistors[number]):+.3f} mV")
    print("model: power modes, printed and not judged")
    print(f"model: {'figure':<40} {'transistors':>12} {'model':>12}  unit")
    for name, measured, modelled, unit in power_table(power, figures):
        print(f"model: {name:<40} {measured:12.5f} {modelled:12.5f}  {unit}")
    extra_mv = max(1000 * abs(m - t) for m, t in zip(model[CODES:], transistors[CODES:]))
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
    print(f"ramp_slope_v_per_ms = {1e-3 * parameters['RAMP_SLOPE']:.5f}")
    print(f"ramp_delay_us = {1e6 * parameters['RAMP_DELAY']:.4f}")
    print(f"ramp_headroom_v = {parameters['RAMP_HEADROOM']:.5f}")
    print(f"vref_floor_v = {parameters['VREF_FLOOR']:.5f}")
    print(f"ready_rise_pct = {100 * parameters['READY_RISE']:.4f}")
    print(f"ready_fall_pct = {100 * parameters['READY_FALL']:.4f}")
    print(f"r_off_ohm = {parameters['R_OFF']:.3f}")
    print(f"vin_on_v = {parameters['VIN_ON']:.4f}")
    print(f"load_line_error_mv = {extra_mv:.4f}")
    print(f"worst_code = {worst}")
    print(f"max_error_mv = {error_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
