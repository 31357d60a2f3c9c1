#!/usr/bin/env python3
"""Loop gain from a two-run Tian probe, with margins at every unity crossing."""

import cmath
import math
import os
import sys


# phases within this of 0 or 180 degrees count as a real gain at the lowest frequency
SIGN_SLACK_DEG = 45.0
# The loop bench sweeps from 1 mHz, so that one pair of runs also gives the sign near DC. The
# figures, the model's fit and the plots read the sweep from 1 Hz up, as before the sign was
# taken from the same runs.
SWEEP_START_HZ = 1.0


class LoopDataError(Exception):
    pass


def read_columns(path, vectors):
    """Read an ngspice wrdata file (single scale, names) of complex vectors."""
    if not os.path.isfile(path):
        raise LoopDataError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise LoopDataError(f"empty data file {path}")
    header, rows = lines[0], lines[1:]
    width = 1 + 2 * vectors
    if len(header) != width:
        raise LoopDataError(f"{path}: expected {width} columns, header has {len(header)}")
    frequency = []
    columns = [[] for _ in range(vectors)]
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise LoopDataError(f"{path}:{number}: expected {width} columns, got {len(row)}")
        try:
            values = [float(item) for item in row]
        except ValueError as error:
            raise LoopDataError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopDataError(f"{path}:{number}: value is not finite")
        frequency.append(values[0])
        for index in range(vectors):
            columns[index].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequency) < 2:
        raise LoopDataError(f"{path}: fewer than two frequency points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise LoopDataError(f"{path}: frequency does not increase")
    return frequency, columns


def tian_gain(v1, i1, v2, i2):
    """Return ratio from the voltage run (v1, i1) and the current run (v2, i2).

    v is the voltage at the amplifier side of the probe and i the current through
    the probe's voltage source, from its plus terminal (amplifier side) to its minus
    terminal (divider side). The current source injects into the amplifier side.
    """
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if denominator == 0:
        raise LoopDataError("probe data is degenerate")
    inner = 1 - 1 / denominator
    if inner == 0:
        raise LoopDataError("probe data is degenerate")
    return -1 / inner


def wrap_degrees(angle):
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def crossings(frequency, gain):
    """Every unity crossing as (frequency, margin in degrees), by log interpolation."""
    found = []
    magnitude = [abs(value) for value in gain]
    for index in range(len(gain) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low < 1.0) == (high < 1.0):
            continue
        share = math.log(low) / (math.log(low) - math.log(high))
        f_low, f_high = math.log(frequency[index]), math.log(frequency[index + 1])
        at = math.exp(f_low + share * (f_high - f_low))
        phase_low = math.degrees(cmath.phase(gain[index]))
        phase_high = math.degrees(cmath.phase(gain[index + 1]))
        step = wrap_degrees(phase_high - phase_low)
        phase = phase_low + share * step
        margin = 180.0 - abs(wrap_degrees(phase))
        found.append((at, margin))
    return found


def value_at(frequency, values, at):
    """Log-frequency interpolation of a complex vector."""
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopDataError(f"{at} Hz lies outside the sweep")
    for index in range(len(frequency) - 1):
        if frequency[index] <= at <= frequency[index + 1]:
            f_low, f_high = math.log(frequency[index]), math.log(frequency[index + 1])
            share = (math.log(at) - f_low) / (f_high - f_low)
            return values[index] + share * (values[index + 1] - values[index])
    raise LoopDataError(f"{at} Hz lies outside the sweep")


def same_points(frequency, frequency_2):
    if len(frequency) != len(frequency_2) or any(
        abs(a - b) > 1e-9 * a for a, b in zip(frequency, frequency_2)
    ):
        raise LoopDataError("the two runs have different frequency points")


def loop_data(voltage_path, current_path, start=SWEEP_START_HZ):
    """Frequency, loop gain and the voltage run's columns of a two-run Tian probe.

    Points below start (within rounding) are left out.
    """
    frequency, (v1, i1, vgs, vfbd, vout) = read_columns(voltage_path, 5)
    frequency_2, (v2, i2) = read_columns(current_path, 2)
    same_points(frequency, frequency_2)
    keep = [index for index, value in enumerate(frequency) if value >= start * (1 - 1e-6)]
    if len(keep) < 2:
        raise LoopDataError(f"fewer than two frequency points from {start:g} Hz")
    frequency, v1, i1, vgs, vfbd, vout, v2, i2 = (
        [column[index] for index in keep] for column in (frequency, v1, i1, vgs, vfbd, vout, v2, i2))
    gain = [tian_gain(*point) for point in zip(v1, i1, v2, i2)]
    return frequency, gain, (v1, vgs, vfbd, vout)


def dc_sign(gain):
    """+1 for a positive real gain (negative feedback), -1 for a negative one."""
    if gain == 0 or not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
        raise LoopDataError(f"the loop gain at the lowest frequency is {gain}, which has no sign")
    phase = abs(math.degrees(cmath.phase(gain)))
    if phase <= SIGN_SLACK_DEG:
        return 1
    if phase >= 180.0 - SIGN_SLACK_DEG:
        return -1
    raise LoopDataError(f"the loop gain's phase at the lowest frequency is {phase:.1f} degrees from zero, so its sign is unknown")


def gain_sign(voltage_path, current_path):
    """Sign of the loop gain at the lowest frequency of a two-run Tian probe, with its frequency."""
    frequency, gain, _ = loop_data(voltage_path, current_path, start=0.0)
    return dc_sign(gain[0]), frequency[0]


def analyse(voltage_path, current_path, low_frequency=10.0):
    """Figures of one loop run: worst margin, gain at low_frequency, mid-band gain."""
    frequency, gain, (v1, vgs, vfbd, vout) = loop_data(voltage_path, current_path)
    found = crossings(frequency, gain)
    if not found:
        raise LoopDataError("the loop gain never crosses unity in the sweep")
    if abs(gain[0]) < 1.0:
        raise LoopDataError("the loop gain is below unity at the start of the sweep")
    first = found[0][0]
    mid = first / 10.0
    drive = value_at(frequency, vgs, mid)
    beta = value_at(frequency, vfbd, mid) / value_at(frequency, vout, mid)
    injected = value_at(frequency, v1, mid)
    return {
        "pm_deg": min(margin for _, margin in found),
        "gain_db": 20 * math.log10(abs(value_at(frequency, gain, low_frequency))),
        "gm_mid_db": 20 * math.log10(abs(beta * drive / injected)),
        "crossover_hz": first,
        "crossings": found,
    }


def report(result):
    for frequency, margin in result["crossings"]:
        print(f"crossing_hz = {frequency:.6g}")
        print(f"crossing_pm_deg = {margin:.4f}")
    print(f"crossover_hz = {result['crossover_hz']:.6g}")
    print(f"pm_deg = {result['pm_deg']:.4f}")
    print(f"gain_db = {result['gain_db']:.4f}")
    print(f"gm_mid_db = {result['gm_mid_db']:.4f}")
    if "gain_sign" in result:
        print(f"gain_sign = {result['gain_sign']:+d}")


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = arguments or ["loop_v.dat", "loop_i.dat"]
    if len(names) != 2:
        print("usage: loopgain.py [VOLTAGE_RUN CURRENT_RUN]", file=sys.stderr)
        return 2
    paths = [os.path.join(folder, name) for name in names]
    print(f"loopgain: reading {paths[0]} and {paths[1]}")
    try:
        result = analyse(*paths)
    except LoopDataError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
