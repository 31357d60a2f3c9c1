#!/usr/bin/env python3
"""Largest terminal voltages of every MOS device over the transient benches"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
GROUND = {"0", "gnd"}
RATING = {"lv": 1.5, "hv": 3.3}


class StressError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Subcircuits of a netlist as {name: (ports, instance lines)}."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports = words[1].lower(), [w.lower() for w in words[2:] if "=" not in w]
            current = (name, ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword[0] == "x":
            current[2].append(words)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return subckts


def split_instance(words):
    """Name, nodes and subcircuit of an X line."""
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3:
        raise StressError(f"unreadable instance: {' '.join(words)}")
    return plain[0].lower(), [w.lower() for w in plain[1:-1]], plain[-1].lower()


def flatten(subckts, cell, path, connections):
    """Every MOS device under an instance of cell, with its terminals' net names."""
    if cell not in subckts:
        raise StressError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    if len(ports) != len(connections):
        raise StressError(f"{path} connects {len(connections)} nets to {cell}, which has {len(ports)} ports")
    outer = dict(zip(ports, connections))
    devices = []
    for words in body:
        name, nodes, model = split_instance(words)
        nets = [outer.get(node, node if node in GROUND else f"{path}.{node}") for node in nodes]
        if model in MOS:
            if len(nets) != 4:
                raise StressError(f"{path}.{name} has {len(nets)} terminals")
            devices.append((f"{path}.{name}", model, dict(zip("dgsb", nets))))
        elif model in subckts:
            devices += flatten(subckts, model, f"{path}.{name}", nets)
    return devices


def voltage(net):
    return "0" if net in GROUND else f"v({net})"


def control_lines(devices):
    """ngspice lines that print the largest |VGS|, |VDS| and |VGD| of each device."""
    lines = []
    for index, (path, _, nets) in enumerate(devices):
        d, g, s = (voltage(nets[key]) for key in "dgs")
        lines += [
            f"let gs{index} = vecmax(abs({g} - {s}))",
            f"let ds{index} = vecmax(abs({d} - {s}))",
            f"let gd{index} = vecmax(abs({g} - {d}))",
            f'echo "stress {path} $&gs{index} $&ds{index} $&gd{index}"',
        ]
    return lines


def parse_stress(text, devices):
    """{path: (vgs, vds, vgd)} from the stress lines of a log, one for every device."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("stress "):
            continue
        words = line.split()
        if len(words) != 5:
            raise StressError(f"unreadable stress line: {line}")
        try:
            values = tuple(float(word) for word in words[2:])
        except ValueError:
            raise StressError(f"unreadable stress line: {line}") from None
        found[words[1]] = values
    missing = [path for path, _, _ in devices if path not in found]
    if missing:
        raise StressError(f"{len(missing)} devices have no stress line, first {missing[0]}")
    return found


def worst(runs):
    """Largest of each voltage over several runs of {path: (vgs, vds, vgd)}."""
    if not runs:
        raise StressError("no runs to combine")
    combined = {}
    for run in runs:
        for path, values in run.items():
            old = combined.get(path, (0.0, 0.0, 0.0))
            combined[path] = tuple(max(a, b) for a, b in zip(old, values))
    return combined


def stress_deck(deck_path):
    """A bench deck whose control block keeps its transient and then prints stress."""
    with open(deck_path) as handle:
        circuit, control = acbench.split_deck(handle.read())
    circuit = acbench.absolute_includes(circuit, os.path.dirname(os.path.abspath(deck_path)))
    circuit = [line for line in circuit if not line.lower().startswith(".save")]
    transient = [line for line in control if line.split()[:1] == ["tran"]]
    if len(transient) != 1:
        raise StressError(f"{deck_path} needs exactly one tran line")
    return circuit, transient[0]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "device_stress.rst"))
    parser.add_argument("decks", nargs="+")
    options = parser.parse_args(arguments)

    try:
        with open(os.path.join(ROOT, "circuit", "jerboa_ldo.spice")) as handle:
            text = handle.read()
        for name in ("jerboa_core", "jerboa_bias", "jerboa_ea", "jerboa_ilim", "jerboa_pass", "jerboa_divider"):
            with open(os.path.join(ROOT, "circuit", name + ".spice")) as handle:
                text += "\n" + handle.read()
        subckts = parse_subckts(text)
        runs, models = [], {}
        for deck in options.decks:
            circuit, transient = stress_deck(deck)
            dut = [split_instance(line.split()) for line in circuit if line.lower().startswith("x")]
            dut = [(name, nodes) for name, nodes, model in dut if model == "jerboa_ldo"]
            if not dut:
                raise StressError(f"{deck} instantiates no jerboa_ldo")
            devices = []
            for name, nodes in dut:
                devices += flatten(subckts, "jerboa_ldo", name, nodes)
            body = ["* stress of " + os.path.basename(deck)] + circuit
            body += [".control", "set num_threads=1", transient] + control_lines(devices) + [".endc", ".end"]
            folder = os.path.join(ROOT, "build", "stress", os.path.basename(deck)[:-3], options.corner)
            os.makedirs(folder, exist_ok=True)
            path = os.path.join(folder, "stress.sp")
            with open(path, "w") as handle:
                handle.write("\n".join(body) + "\n")
            print(f"stress: {deck} at {options.corner}, {len(devices)} devices")
            result = subprocess.run(
                [os.path.join(ROOT, "benches", "blocks", "run"), path, options.corner, folder],
                capture_output=True, text=True, timeout=3600,
            )
            if result.returncode != 0:
                raise StressError(f"the run of {deck} failed: {result.stderr.strip()}")
            with open(os.path.join(folder, "run.log")) as handle:
                log = handle.read()
            found = parse_stress(log, devices)
            # each instance of the regulator counts as one part
            for name, _ in dut:
                runs.append({path[len(name) + 1:]: found[path] for path, _, _ in devices if path.startswith(name + ".")})
                models.update({path[len(name) + 1:]: kind for path, kind, _ in devices if path.startswith(name + ".")})
    except (StressError, acbench.BenchError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    combined = worst(runs)
    write_table(options.out, combined, models, options)
    print(f"stress: wrote {options.out}")
    return 0


def write_table(path, combined, models, options):
    over = sorted(p for p, v in combined.items() if max(v) > RATING[MOS[models[p]]])
    lines = [
        "Device stress",
        "=============",
        "",
        "This table is generated by ``benches/stress.py`` (``make stress``) from the schematic.",
        f"It holds the largest magnitudes of VGS, VDS and VGD of every MOS device over the benches "
        f"{', '.join(os.path.basename(d) for d in options.decks)} at the {options.corner} corner.",
        f"The kit rates hv devices at {RATING['hv']} V and lv devices at {RATING['lv']} V.",
        f"{len(over)} of {len(combined)} devices exceed their rating on some pair of terminals.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Device",
        "     - Kind",
        "     - VGS (V)",
        "     - VDS (V)",
        "     - VGD (V)",
        "     - Above rating",
    ]
    for device in sorted(combined):
        vgs, vds, vgd = combined[device]
        kind = models[device]
        flag = "yes" if max(vgs, vds, vgd) > RATING[MOS[kind]] else ""
        lines += [f"   * - {device}", f"     - {kind}", f"     - {vgs:.2f}", f"     - {vds:.2f}", f"     - {vgd:.2f}", f"     - {flag}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
