#!/usr/bin/env python3
"""Trim search on transistors"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402
import spicerun  # noqa: E402

TARGET = 1.2
TRIM_TEMP = 27.0
TRIM_VIN = 3.3
TRIM_LOAD = 4.5e-3
PROBE_CODES = (8, 24)
LOADS = (0.0, TRIM_LOAD, 20e-3)
SUPPLIES = (3.0, 3.3, 3.6)
TEMPS = (-40.0, 27.0, 105.0)
VALID = (1.0, 1.45)
HOLD = 100e-6
SETTLE = 30e-6
EDGE = 1e-6
RAMP = 100e-6
LOAD_RISE = 10e-6
STEP = 1e-6
# Largest step of a search transient, which starts settled: 1, 5 and 10 us read all twelve
# outputs of a verify transient at 105 C alike within 10 uV, and 20 us lost the 30 us windows.
SETTLED_STEP = 5e-6
REPRODUCE_V = 20e-6
# the probe's end state, written for the verify deck's operating points to start from
PROBE_STATE = "probe_state.ic"
# The search starts each transient from the operating point with every source at its first
# window's level, and holds that point to the first window's settled output: a point in the dead
# or parked state reads far from it (failure note F-32).
OP_MATCH_V = 1e-3


class TrimError(Exception):
    pass


def bits(code):
    """Pin levels trim4 to trim0 of a code."""
    if code != int(code) or not 0 <= code <= 31:
        raise TrimError(f"code {code} is outside 0 to 31")
    return [(int(code) >> shift) & 1 for shift in (4, 3, 2, 1, 0)]


def trim_code(v_first, code_first, v_second, code_second, target=TARGET):
    """Code whose output is nearest the target, from two measured codes.

    The string has equal units, so 1/VOUT falls linearly with the code.
    """
    for value in (v_first, v_second):
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"output {value} V cannot be trimmed")
    if code_first == code_second:
        raise TrimError("the two probe codes are equal")
    slope = (1 / v_second - 1 / v_first) / (code_second - code_first)
    if slope >= 0:
        raise TrimError("a higher code does not raise the output")
    exact = code_first + (1 / target - 1 / v_first) / slope
    return min(31, max(0, int(math.floor(exact + 0.5))))


def worst_error(points, target=TARGET):
    """Largest error in percent over (label, vout) points, with its label."""
    if not points:
        raise TrimError("no points to judge")
    label, value = max(points, key=lambda point: abs(point[1] - target))
    return 100 * abs(value - target) / target, label


def parse_points(text, labels):
    """Output voltages from lines 'trim_point LABEL VALUE' of an ngspice log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trim_point"):
            continue
        match = re.fullmatch(r"trim_point (\S+) (\S+)", line.strip())
        if not match:
            raise TrimError(f"unreadable line: {line.strip()}")
        label, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"unreadable value in: {line.strip()}") from None
        if label in found:
            raise TrimError(f"point {label} printed twice")
        found[label] = number
    missing = [label for label in labels if label not in found]
    if missing:
        raise TrimError(f"points missing from the log: {', '.join(missing)}")
    for label in labels:
        if not VALID[0] <= found[label] <= VALID[1]:
            raise TrimError(f"point {label} at {found[label]} V is not a regulating state")
    return [(label, found[label]) for label in labels]


def label(temp, number, window):
    code, vin, load = window
    return f"t{temp:g}_w{number}_c{code}_v{vin:g}_i{load * 1e3:g}m"


def labels_of(temps, windows):
    return [label(temp, number, window) for temp in temps for number, window in enumerate(windows)]


def op_label(temp):
    return f"t{temp:g}_op"


def check_start(points, temps, windows):
    """Fail unless each transient's operating point equals its first window's settled output."""
    values = dict(points)
    for temp in temps:
        try:
            start, settled = values[op_label(temp)], values[label(temp, 0, windows[0])]
        except KeyError as error:
            raise TrimError(f"point {error.args[0]} is missing") from None
        if not abs(start - settled) <= OP_MATCH_V:
            raise TrimError(f"the operating point at {temp:g} C gave {start} V against {settled} V "
                            "settled in the first window: it is not the regulating state")


def window_end(number):
    """End of window number; the first window also holds the power-up ramp."""
    return RAMP + (number + 1) * HOLD


def pwl(values, start=0.0, rise=RAMP, settled=False):
    """PWL of one level per window, ramped from zero between start and start + rise.

    A settled PWL holds the first level from time zero instead, for a transient that starts
    from the operating point.
    """
    if settled:
        points = [(0.0, values[0])]
    else:
        points = [(0.0, 0.0)] + ([(start, 0.0)] if start > 0 else []) + [(start + rise, values[0])]
    for index, value in enumerate(values[1:], start=1):
        points += [(window_end(index - 1), values[index - 1]), (window_end(index - 1) + EDGE, value)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def circuit(root, header, netlist, windows, output="vout", settled=False):
    """The regulator in its tester fixture, with each window (code, vin, load) held for HOLD.

    The load is applied once the supply is up, as on the tester. The macro's output pin is
    the node output, which a deck may join to vout through a meter. A settled circuit holds
    every source at its first window's level from time zero, for a transient that starts from
    the operating point.
    """
    supply = [vin for _, vin, _ in windows]
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuit/jerboa_ldo.spice",
        f".include {root}/benches/fixture.spice",
        f"Vsupply source 0 {pwl(supply, settled=settled)}",
        "Rsupply source vin 0.1",
        "Csupply vin 0 100n",
        "Xref vref 0 reference_held" if settled else "Xref vref 0 reference",
        "Ren vin en 1k",
        "Xcap vout 0 output_cap cout=0.47u",
        f"Vload load_set 0 {pwl([load for _, _, load in windows], RAMP, LOAD_RISE, settled)}",
        "Xload vout 0 load_set electronic_load",
        f"Xdut vin {output} 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo",
    ]
    for index, shift in zip((4, 3, 2, 1, 0), range(5)):
        levels = [vin * bits(code)[shift] for code, vin, _ in windows]
        lines += [f"Vtrim{index} pin{index} 0 {pwl(levels, settled=settled)}", f"Rtrim{index} pin{index} trim{index} 1k"]
    return lines


def deck(root, header, netlist, temps, windows, nodeset=(), write_state=None):
    """Deck with one transient from the operating point at each temperature.

    The output is printed at the operating point and averaged over the last SETTLE of each
    window. Start-up from a supply ramped from zero is proved by the start-up and function
    benches; here a power-up stopped a third of the runs with a time step too small (F-32).
    Each (node, volts) of nodeset is a first guess for the operating points; the point each
    transient starts from is still held to its first window. write_state names a file for the
    node voltages at the end of the last transient.
    """
    lines = ["* jerboa-rail trim search"] + circuit(root, header, netlist, windows, settled=True)
    lines += [f".nodeset v({node})={volts}" for node, volts in nodeset]
    lines += [".save v(vout)", ".control", "set num_threads=1"]
    for temp in temps:
        lines += [
            f"option temp={temp:g}",
            f"tran {SETTLED_STEP:g} {window_end(len(windows) - 1):.9g}",
            "meas tran vo find v(vout) at=0",
            f"echo \"trim_point {op_label(temp)} $&vo\"",
        ]
        for number, window in enumerate(windows):
            finish = window_end(number)
            lines += [
                f"meas tran vo avg v(vout) from={finish - SETTLE:.9g} to={finish:.9g}",
                f"echo \"trim_point {label(temp, number, window)} $&vo\"",
            ]
        if write_state and temp == temps[-1]:
            lines.append(f"wrnodev {write_state}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, temps, windows):
    try:
        log = spicerun.run(folder, name, text.splitlines(), "trim", spicerun.RETRY_STEPS)
    except spicerun.RunError as error:
        raise TrimError(str(error)) from None
    points = parse_points(log, [op_label(temp) for temp in temps] + labels_of(temps, windows))
    check_start(points, temps, windows)
    return points


def probe(root, header, netlist, folder):
    """Outputs at the two probe codes at the tester condition."""
    probes = [(code, TRIM_VIN, TRIM_LOAD) for code in PROBE_CODES]
    text = deck(root, header, netlist, [TRIM_TEMP], probes, write_state=PROBE_STATE)
    points = dict(simulate(folder, "probe", text, [TRIM_TEMP], probes))
    return points[label(TRIM_TEMP, 0, probes[0])], points[label(TRIM_TEMP, 1, probes[1])]


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
    except spicerun.RunError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    try:
        # measure the probe codes at the tester condition
        v_first, v_second = probe(root, header, netlist, folder)
        code = trim_code(v_first, PROBE_CODES[0], v_second, PROBE_CODES[1])
        print(f"trim: {v_first:.6f} V at code {PROBE_CODES[0]}, {v_second:.6f} V at code "
              f"{PROBE_CODES[1]}, code {code} chosen")

        # repeat a probe, apply the code and read every condition
        windows = [(PROBE_CODES[0], TRIM_VIN, TRIM_LOAD), (code, TRIM_VIN, TRIM_LOAD)]
        windows += [(code, vin, load) for vin in SUPPLIES for load in LOADS]
        # the probe's end state speeds the verify deck's operating points (F-32)
        nodeset = acbench.read_nodeset(os.path.join(folder, PROBE_STATE))
        text = deck(root, header, netlist, TEMPS, windows, nodeset)
        results = dict(simulate(folder, "verify", text, TEMPS, windows))
    except (TrimError, acbench.BenchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # the second process must see the same mismatch sample
    repeat = results[label(TRIM_TEMP, 0, windows[0])]
    if abs(repeat - v_first) > REPRODUCE_V:
        print(f"trim: code {PROBE_CODES[0]} gave {v_first} V and then {repeat} V", file=sys.stderr)
        return 1

    grid = [label(temp, number, window) for temp in TEMPS for number, window in enumerate(windows) if number >= 2]
    error, worst = worst_error([(name, results[name]) for name in grid])
    print(f"trim_code = {code}")
    print(f"trimmed_vout_v = {results[label(TRIM_TEMP, 1, windows[1])]:.6f}")
    print(f"worst point {worst}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
