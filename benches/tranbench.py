#!/usr/bin/env python3
"""Transient deck run through the sign-off header, repeated when a power-up stops"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402
import spicerun  # noqa: E402


MEASURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s+(?:from|at|targ)=")


def measures(text):
    """Results of ngspice measure lines, 'name = number from=...', in order."""
    return [(m.group(1), float(m.group(2))) for m in map(MEASURE.match, text.splitlines()) if m]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    options = parser.parse_args(arguments)
    try:
        header, netlist, folder = spicerun.signoff_paths()
    except spicerun.RunError as error:
        print(f"tranbench: {error}", file=sys.stderr)
        return 2

    try:
        with open(options.deck) as handle:
            circuit, control = acbench.split_deck(handle.read())
        circuit = acbench.absolute_includes(circuit, os.path.dirname(os.path.abspath(options.deck)))

        # the header's cells come first, so they take the place of the deck's own
        lines = ["* " + os.path.basename(options.deck), f".include {header}", f".include {netlist}"]
        lines += circuit + [".control"] + control + [".endc", ".end"]
        log = spicerun.run(folder, "run", lines, "tranbench", spicerun.RETRY_STEPS)
    except (acbench.BenchError, spicerun.RunError, OSError) as error:
        print(f"tranbench: {error}", file=sys.stderr)
        return 1

    found = measures(log) + acbench.figures(log)
    if not found:
        print("tranbench: the deck printed no figure", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
