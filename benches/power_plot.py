#!/usr/bin/env python3
"""Datasheet plot of the en wake from the power bench's run folder"""

import argparse
import os
import sys

COLUMNS = 5


def read_wake(path):
    """Time, vout, ready, input current and load current from the bench's wake.dat."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != COLUMNS:
                raise ValueError(f"{path}:{number}: expected {COLUMNS} columns, found {len(words)}")
            rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise ValueError(f"{path}: no wave")
    return [list(column) for column in zip(*rows)]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("picture")
    parser.add_argument("--title", required=True)
    options = parser.parse_args(arguments)
    try:
        time, vout, ready, drawn, load = read_wake(options.wave)
    except (OSError, ValueError) as error:
        print(f"power_plot: {error}", file=sys.stderr)
        return 1

    # plot the output and ready above the input current
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    microseconds = [t * 1e6 for t in time]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(microseconds, vout, label="vout")
    upper.plot(microseconds, ready, label="ready")
    upper.set_ylabel("V")
    upper.legend(loc="right")
    upper.set_title(options.title, fontsize=9)
    lower.plot(microseconds, [1e3 * i for i in drawn], label="input current")
    lower.plot(microseconds, [1e3 * i for i in load], label="load current")
    lower.set_ylabel("mA")
    lower.set_xlabel("time (us)")
    lower.legend(loc="right")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(options.picture)), exist_ok=True)
    figure.savefig(options.picture, dpi=100)
    print(f"power_plot: wrote {options.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
