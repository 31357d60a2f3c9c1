#!/usr/bin/env python3
"""Loop trace on the schematic"""

import argparse
import cmath
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402
import loopgain  # noqa: E402
import spicerun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "loop_trace.sp")
CORNERS = ("typical", "slow_cold", "fast_hot")
LOADS_A = (0.0, 0.02)
COUT_F = 4.7e-7
PATHS = ("divider", "supply", "rl")
# the imaginary part at the lowest frequency must be this small for the value to count as DC
DC_SHARE = 0.02


class TraceError(Exception):
    pass


def read_corners(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if not corners:
        raise TraceError(f"no corners in {path}")
    return corners


def read_options(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        return data["spice"]["options"]
    except KeyError:
        raise TraceError(f"no [spice] options in {path}") from None


def header_lines(corner, options, models):
    """Model libraries that the cells use, temperature and supply of one corner."""
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise TraceError(f"corner {corner.get('name', '?')} has no {key}")
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    return [
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".option {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def osdi_files(models):
    """The kit's compiled device models, which its own .spiceinit finds only with PDK set."""
    folder = os.path.join(os.path.dirname(models), "osdi")
    found = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".osdi")) if os.path.isdir(folder) else []
    if not found:
        raise TraceError(f"no compiled device models in {folder}")
    return found


def cell_files(top):
    """Every file that top includes, deepest first, without top itself."""
    found = []

    def follow(path, depth):
        if depth > 8:
            raise TraceError(f"includes nest too deep at {path}")
        if not os.path.isfile(path):
            raise TraceError(f"missing circuit file {path}")
        with open(path) as handle:
            text = handle.read()
        for name in re.findall(r"^\.include\s+(\S+)\s*$", text, re.M | re.I):
            child = os.path.normpath(os.path.join(os.path.dirname(path), name))
            follow(child, depth + 1)
            if child not in found:
                found.append(child)

    follow(top, 0)
    if not found:
        raise TraceError(f"{top} includes no cells")
    return found


def subckt_span(lines, name):
    """First and last line index of one subcircuit."""
    start = stop = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            stop = index
            break
    if start is None or stop is None:
        raise TraceError(f"no complete subcircuit {name}")
    for line in lines[start:stop]:
        if line.startswith("+"):
            raise TraceError(f"{name} has continuation lines, which the split does not follow")
    return start, stop


def instance_nodes(words):
    """Node words of an X line: everything between the name and the cell, before parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise TraceError(f"cannot read the instance {' '.join(words)}")
    return plain[:-1], plain[-1]


def split_amplifier(lines):
    """Move the first stage's supply to vout_supply and R_L's output end to vout_rl."""
    start, stop = subckt_span(lines, "jerboa_ea")
    header = lines[start].split()
    if "vout" not in header[2:]:
        raise TraceError("jerboa_ea has no vout port")
    moved = {"vout_supply": 0, "vout_rl": 0}
    result = list(lines)
    for index in range(start + 1, stop):
        words = lines[index].split()
        if not words or words[0].startswith("*") or "vout" not in words:
            continue
        if not words[0].lower().startswith("x"):
            raise TraceError(f"unexpected element on vout in jerboa_ea: {lines[index]}")
        nodes, cell = instance_nodes(words)
        if cell == "sg13_lv_pmos":
            target = "vout_supply"
        elif cell == "rppd":
            target = "vout_rl"
        else:
            raise TraceError(f"a {cell} on vout in jerboa_ea belongs to no traced path")
        result[index] = " ".join(target if word == "vout" and position <= len(nodes) else word
                                 for position, word in enumerate(words))
        moved[target] += 1
    if moved["vout_rl"] != 1 or moved["vout_supply"] == 0:
        raise TraceError(f"expected one R_L and the first stage on vout, found {moved}")
    result[start] = lines[start] + " vout_supply vout_rl"
    return result, moved


def split_core(lines):
    """Bring the two split nodes out of jerboa_core through its amplifier instance."""
    start, stop = subckt_span(lines, "jerboa_core")
    result = list(lines)
    amplifiers = 0
    for index in range(start + 1, stop):
        words = lines[index].split()
        if not words or words[0].startswith("*") or "vout" not in words:
            continue
        nodes, cell = instance_nodes(words)
        if cell != "jerboa_ea":
            raise TraceError(f"{cell} also sits on vout in jerboa_core, so the split misses a path")
        result[index] = " ".join(words[:len(nodes) + 1] + ["vout_supply", "vout_rl"] + words[len(nodes) + 1:])
        amplifiers += 1
    if amplifiers != 1:
        raise TraceError(f"expected one amplifier in jerboa_core, found {amplifiers}")
    result[start] = lines[start] + " vout_supply vout_rl"
    return result


def split_netlist(circuit_folder):
    """The regulator's cells with the amplifier's vout split, as one netlist text."""
    text = []
    for path in cell_files(os.path.join(circuit_folder, "jerboa_ldo.spice")):
        with open(path) as handle:
            lines = handle.read().splitlines()
        name = os.path.basename(path)
        if name == "jerboa_ea.spice":
            lines, moved = split_amplifier(lines)
            print(f"loop_trace: {moved['vout_supply']} first-stage devices to vout_supply, R_L to vout_rl")
        elif name == "jerboa_core.spice":
            lines = split_core(lines)
        text += [line for line in lines if not re.match(r"^\.include\s", line, re.I)]
    return "\n".join(text) + "\n"


def lowest_point(path):
    """Frequency, v(vout) and v1 at the first point of an injection run."""
    frequency, (output, first) = loopgain.read_columns(path, 2)
    return frequency[0], output[0], first[0]


def dc_value(value, frequency):
    """Real part of a response that must be real at the lowest frequency."""
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise TraceError("response is not finite")
    if abs(value.imag) > DC_SHARE * abs(value):
        raise TraceError(f"response at {frequency:g} Hz is not yet at DC (phase {math.degrees(cmath.phase(value)):.1f} degrees)")
    return value.real


def sign(value):
    if value == 0 or not math.isfinite(value):
        raise TraceError(f"no sign for {value}")
    return 1 if value > 0 else -1


def return_ratios(responses):
    """Return ratio of each path with the other two held, from the vout responses to series
    injections of one volt in each branch.

    With r the responses, the loop obeys vout = -sum(T u) over the branch inputs u, so
    r_p = -T_p / (1 + sum T) and T_p = -r_p / (1 + sum r). A positive T is negative feedback.
    """
    if set(responses) != set(PATHS):
        raise TraceError(f"expected responses of {', '.join(PATHS)}, got {', '.join(sorted(responses))}")
    total = sum(responses.values())
    if 1 + total == 0:
        raise TraceError("responses are degenerate")
    ratios = {path: -responses[path] / (1 + total) for path in PATHS}
    local = ratios["supply"] + ratios["rl"]
    if 1 + local == 0:
        raise TraceError("the local loop sits exactly at unity")
    return {
        **ratios,
        "local": local,
        "total": sum(ratios[path] for path in PATHS),
        "opened_fb": ratios["divider"] / (1 + local),
    }


def supply_follow(outputs, firsts):
    """How v1 follows the first stage's supply and fb's top, with vout held.

    v1 depends on the supply branch's input and, through the pair, on the divider's, so
    v1 = a_supply u_supply + a_divider u_divider. The R_L run gives their sum, the other
    two runs each one of them, and the sum must come back.
    """
    if outputs["rl"] == 0:
        raise TraceError("the R_L injection does not reach vout")
    both = firsts["rl"] / outputs["rl"]
    supply = firsts["supply"] - both * outputs["supply"]
    divider = firsts["divider"] - both * outputs["divider"]
    if abs(supply + divider - both) > 1e-4 * max(abs(both), abs(supply), abs(divider)):
        raise TraceError(f"v1 is not a sum of the supply and divider inputs ({supply:g} + {divider:g} against {both:g})")
    return supply, divider


def decibels(value):
    return 20 * math.log10(abs(value))


def run_case(corner, options, models, netlist, iload, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("".join(f"osdi {path}\n" for path in osdi_files(models)))
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("\n".join(header_lines(corner, options, models)) + "\n")
    parameters = [f".param iload={iload:g}", f".param cout={COUT_F:g}"]
    settled, found = acbench.small_signal(DECK, parameters, header, netlist, folder)
    outputs, firsts = {}, {}
    for path in PATHS:
        frequency, output, first = lowest_point(os.path.join(folder, f"trace_{path}.dat"))
        outputs[path] = dc_value(output, frequency)
        firsts[path] = dc_value(first, frequency)
    result = return_ratios(outputs)
    result["v1_follow"], _ = supply_follow(outputs, firsts)
    result["vout_v"] = settled
    result["frequency_hz"] = frequency
    for name in ("op_gate_v", "op_divider_ua", "op_supply_ua", "op_rl_into_vout_ua"):
        result[name] = acbench.one_figure(found, name)
    return result


def report_case(name, iload, result):
    case = f"{name} {iload * 1e3:g} mA"
    for path in PATHS + ("local", "total", "opened_fb"):
        value = result[path]
        print(f"{case}: {path}_ratio = {value:.6g}")
        print(f"{case}: {path}_sign = {sign(value):+d}")
    print(f"{case}: opened_fb_db = {decibels(result['opened_fb']):.2f}")
    print(f"{case}: v1_follow = {result['v1_follow']:.6g}")


def record_lines(results):
    frequency = results[0][3]["frequency_hz"]
    lines = [
        "Generated by make loop-trace (benches/loop_trace.py with benches/loop_trace.sp), not edited by hand",
        "",
        "Loop trace on the schematic",
        "",
        "The trace runs on the schematic cells in circuit/, with no layout and no mismatch. The",
        "cells are copied and the error amplifier's vout net is split. The first stage's mirror",
        "and the transconductor sit on vout_supply, and the output end of R_L on vout_rl. Each",
        "split node, and the top of the divider, hangs from vout through a zero-volt source, so the",
        "operating point is the regulating one. The regulator is settled from power-up and one volt",
        "is injected in each source in turn. Each path's return ratio is solved from the three",
        "responses of vout with the other two branch inputs held. The values are read at "
        f"{frequency:g} Hz,",
        f"with code 16 and {COUT_F * 1e6:g} uF.",
        "",
        "A positive return ratio is negative feedback. The local loop is the supply and R_L paths",
        "together, which is the loop left when fb is opened. A local return ratio below -1 gives",
        "the opened loop a right-half-plane pole and a negative DC gain. The opened fb figure is",
        "the fb path's return ratio with the other two paths closed, which is what the loop bench",
        "reads. The total is the sum of the three paths, and the closed loop needs it positive.",
        "v1 follow is the change of v1 for a change of the first stage's supply with fb and vout",
        "held.",
        "",
    ]
    heading = (f"{'corner':<10} {'load':>6} {'fb path':>9} {'supply':>8} {'R_L':>8} {'local':>8} "
               f"{'total':>8} {'opened fb':>10} {'dB':>6} {'sign':>5} {'v1 follow':>10}")
    lines += [heading, "-" * len(heading)]
    for name, iload, _, result in results:
        lines.append(
            f"{name:<10} {iload * 1e3:>3g} mA "
            f"{result['divider']:>9.2f} {result['supply']:>8.3f} {result['rl']:>8.3f} "
            f"{result['local']:>8.3f} {result['total']:>8.2f} {result['opened_fb']:>10.4g} "
            f"{decibels(result['opened_fb']):>6.1f} {sign(result['opened_fb']):>+5d} {result['v1_follow']:>10.3f}"
        )
    lines += ["", "Operating points", ""]
    heading = (f"{'corner':<10} {'load':>6} {'vout V':>8} {'gate V':>7} {'divider uA':>11} "
               f"{'first stage uA':>15} {'R_L into vout uA':>17}")
    lines += [heading, "-" * len(heading)]
    for name, iload, _, result in results:
        lines.append(
            f"{name:<10} {iload * 1e3:>3g} mA {result['vout_v']:>8.4f} {result['op_gate_v']:>7.3f} "
            f"{result['op_divider_ua']:>11.2f} {result['op_supply_ua']:>15.2f} {result['op_rl_into_vout_ua']:>17.2f}"
        )
    return lines


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/loop_trace")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--record", help="write the record to this file")
    options = parser.parse_args(arguments)

    try:
        if "PDK_ROOT" not in os.environ:
            raise TraceError("PDK_ROOT is not set")
        models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
        corners = read_corners(os.path.join(ROOT, "signoff", "jerboa.limits.toml"))
        spice_options = read_options(os.path.join(ROOT, "signoff", "jerboa.toml"))
        names = options.corner.split(",")
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise TraceError(f"unknown corner {', '.join(unknown)}")

        # write the split netlist
        out = os.path.abspath(options.out)
        os.makedirs(out, exist_ok=True)
        netlist = os.path.join(out, "split_cells.spice")
        with open(netlist, "w") as handle:
            handle.write(split_netlist(os.path.join(ROOT, "circuit")))
        print(f"loop_trace: split netlist in {netlist}")

        # run every case
        results = []
        for name in names:
            for iload in LOADS_A:
                folder = os.path.join(out, f"{name}_{iload * 1e3:g}mA")
                print(f"loop_trace: {name} at {iload * 1e3:g} mA in {folder}")
                result = run_case(corners[name], spice_options, models, netlist, iload, folder)
                report_case(name, iload, result)
                results.append((name, iload, folder, result))
    except (TraceError, acbench.BenchError, spicerun.RunError, loopgain.LoopDataError, OSError) as error:
        print(f"loop_trace: {error}", file=sys.stderr)
        return 1

    if options.record:
        with open(options.record, "w") as handle:
            handle.write("\n".join(record_lines(results)) + "\n")
        print(f"loop_trace: record in {options.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
