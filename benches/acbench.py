#!/usr/bin/env python3
"""Small-signal bench started from a regulating operating point or a settled power-up"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402
import spicerun  # noqa: E402

SETTLE_STOP = "400u"
MATCH_V = 1e-3
# what the small-signal decks print before they quit on an operating point outside the
# regulating window
NOT_REGULATING = "operating point is not regulating"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(Exception):
    pass


def split_deck(text):
    """Circuit lines and control lines of a deck, without its title and .end."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        stop = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError("the deck has no .control block") from None
    if stop < start:
        raise BenchError("the deck's .endc comes before .control")
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    return circuit, lines[start + 1:stop]


def absolute_includes(lines, folder):
    fixed = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.normpath(os.path.join(folder, match.group(1)))}"
        fixed.append(line)
    return fixed


def read_nodeset(path):
    """Node voltages from a wrnodev file, as .nodeset lines for the circuit's own nodes."""
    if not os.path.isfile(path):
        raise BenchError(f"missing settled state {path}")
    nodes = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line, re.I)
            if not match:
                raise BenchError(f"unreadable settled state line: {line}")
            name, value = match.groups()
            try:
                float(value)
            except ValueError:
                raise BenchError(f"unreadable settled state line: {line}") from None
            # device-internal nodes cannot take a nodeset
            if "#" not in name:
                nodes.append((name, value))
    if not nodes:
        raise BenchError(f"no node voltages in {path}")
    return nodes


def figures(text):
    """Lines 'name = number' of an ngspice log, in order."""
    return [(m.group(1), float(m.group(2))) for m in map(FIGURE.match, text.splitlines()) if m]


def one_figure(found, name):
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise BenchError(f"expected one {name} in the log, found {len(values)}")
    return values[0]


def small_signal(deck, parameters, header, netlist, folder, control=None, from_op=False):
    """Settle the deck's circuit from power-up, then run its control block on that state.

    A control block given here takes the place of the deck's own. Returns the settled output
    voltage and the figures that the control block printed.

    With from_op, the control block first runs on the operating point that ngspice finds
    unaided, and the deck's own check of its output voltage (it prints op_vout_v and quits
    on a point outside the regulating window) decides: only a point outside the window is
    settled from power-up as above (failure note F-32). The operating point's output is then
    returned as the settled one.
    """
    with open(deck) as handle:
        circuit, own_control = split_deck(handle.read())
    control = own_control if control is None else control
    circuit = absolute_includes(circuit, os.path.dirname(os.path.abspath(deck)))
    front = ["* " + os.path.basename(deck), f".include {header}", f".include {netlist}"]
    front += parameters + circuit

    if from_op:
        try:
            log = spicerun.run(folder, "unaided", front + [".control"] + control + [".endc", ".end"], "acbench")
        except spicerun.RunError:
            with open(os.path.join(folder, "unaided.log")) as handle:
                if NOT_REGULATING not in handle.read():
                    raise
            print("acbench: the unaided operating point is not regulating; settling from power-up")
        else:
            found = figures(log)
            return one_figure(found, "op_vout_v"), found

    # settle from power-up and keep every node voltage
    settle = front + [
        ".control",
        "set num_threads=1",
        f"tran 1u {SETTLE_STOP} uic",
        "wrnodev settled.ic",
        f"meas tran settled_vout_v find v(vout) at={SETTLE_STOP}",
        ".endc",
        ".end",
    ]
    settled = one_figure(figures(spicerun.run(folder, "settle", settle, "acbench", spicerun.RETRY_STEPS)), "settled_vout_v")
    nodeset = [f".nodeset v({name})={value}" for name, value in read_nodeset(os.path.join(folder, "settled.ic"))]

    # start the small-signal deck on that state
    log = spicerun.run(folder, "small_signal", front + nodeset + [".control"] + control + [".endc", ".end"], "acbench")
    found = figures(log)
    op_vout = one_figure(found, "op_vout_v")
    if abs(op_vout - settled) > MATCH_V:
        raise BenchError(f"the operating point ({op_vout} V) is not the settled state ({settled} V)")
    return settled, found


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--loop", action="store_true", help="analyse the Tian probe runs")
    options = parser.parse_args(arguments)
    try:
        header, netlist, folder = spicerun.signoff_paths()
    except spicerun.RunError as error:
        print(f"acbench: {error}", file=sys.stderr)
        return 2
    parameters = [
        f".param {key[len('SIGNOFF_'):].lower()}={value}"
        for key, value in sorted(os.environ.items())
        if key in ("SIGNOFF_ILOAD", "SIGNOFF_COUT")
    ]

    try:
        settled, found = small_signal(options.deck, parameters, header, netlist, folder, from_op=True)
        result = None
        if options.loop:
            result = loopgain.analyse(os.path.join(folder, "loop_v.dat"), os.path.join(folder, "loop_i.dat"))
            result["gain_sign"], _ = loopgain.gain_sign(os.path.join(folder, "loop_v.dat"), os.path.join(folder, "loop_i.dat"))
    except (BenchError, spicerun.RunError, loopgain.LoopDataError, OSError) as error:
        print(f"acbench: {error}", file=sys.stderr)
        return 1

    print(f"settled_vout_v = {settled:.6f}")
    for name, value in found:
        print(f"{name} = {value:.6g}")
    if result:
        loopgain.report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
