#!/usr/bin/env python3
"""Trim routine on transistors"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
import trim  # noqa: E402

ROUTINE = os.path.join("tester", "trim_routine.sv")
TOP = os.path.join("tester", "trim_tx_top.sv")
TOP_MODULE = "trim_tx_top"
READINGS = 3  # codes 8 and 24, then the chosen code
PIN_EDGE = 100e-9
DAC_EDGE = 100e-9
DAC_MSB_OHMS = 1e3
GUARD = 1e-6
# done reaches the log through a bridge and the next time point, a few nanoseconds late
DONE_SLACK = 100e-9
SUPPLIES = trim.SUPPLIES
LOADS = trim.LOADS


class TxError(Exception):
    pass


# routine timing from the sources

def source_value(text, name, kind):
    """Default of one parameter 'parameter|localparam KIND NAME = VALUE' of a source."""
    pattern = rf"^\s*(?:parameter|localparam)\s+{kind}\s+{name}\s*=\s*([^,;\s]+)\s*[,;]?\s*(//.*)?$"
    found = [match.group(1) for match in re.finditer(pattern, text, re.MULTILINE)]
    if len(found) != 1:
        raise TxError(f"{name} is defined {len(found)} times, not once")
    try:
        value = int(found[0]) if kind == "int" else float(found[0])
    except ValueError:
        raise TxError(f"unreadable value of {name}: {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise TxError(f"{name} = {found[0]} is not a positive number")
    return value


def routine_timing(routine_text, top_text):
    """Start delay, settling and compare times (ns), DAC bits and DAC full scale (V)."""
    return {
        "start_ns": source_value(top_text, "START_NS", "real"),
        "settle_ns": source_value(routine_text, "SETTLE_NS", "real"),
        "compare_ns": source_value(routine_text, "COMPARE_NS", "real"),
        "dac_bits": source_value(routine_text, "DAC_BITS", "int"),
        "dac_full_v": source_value(routine_text, "DAC_FULL_V", "real"),
    }


def routine_end(timing):
    """Time in seconds of the routine's last comparison."""
    reading = timing["settle_ns"] + timing["dac_bits"] * timing["compare_ns"]
    return 1e-9 * (timing["start_ns"] + READINGS * reading)


# deck

def dac_resistors(bits, msb_ohms=DAC_MSB_OHMS):
    """Binary-weighted resistors from the MSB down, one for each DAC bit."""
    return [msb_ohms * 2 ** shift for shift in range(bits)]


def pwl(start, levels, first_change, hold=trim.HOLD, edge=trim.EDGE):
    """PWL of the points start, then one level a window of hold from first_change on."""
    points = list(start)
    previous = points[-1][1]
    for number, value in enumerate(levels):
        change = first_change + number * hold
        points += [(change, previous), (change + edge, value)]
        previous = value
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise TxError("the PWL times do not rise")
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def grid():
    """Windows (label, vin, load) after the routine, the supply outermost."""
    return [(f"v{vin:g}_i{load * 1e3:g}m", vin, load) for vin in SUPPLIES for load in LOADS]


def window_ends(grid_start, count):
    return [grid_start + (number + 1) * trim.HOLD for number in range(count)]


def nodes(prefix, count):
    return " ".join(f"{prefix}{index}" for index in reversed(range(count)))


def sim_name(binary):
    """The compiled routine as d_cosim must name it.

    ngspice lowercases the strings of a .model line, sim_args included, so a path through a
    folder with capitals never opens (failure note F-33). ngspice runs in the folder that holds
    the binary, so the bare name serves, and it must be lowercase.
    """
    name = os.path.basename(binary)
    if not name or name != name.lower():
        raise TxError(f"d_cosim cannot open {binary!r}: ngspice lowercases its name")
    return name


def deck(root, header, netlist, binary, timing):
    """One transient: power-up, the routine at the tester condition, then the grid."""
    bits = timing["dac_bits"]
    grid_start = routine_end(timing) + GUARD
    windows = grid()
    supply = pwl([(0.0, 0.0), (trim.RAMP, trim.TRIM_VIN)], [vin for _, vin, _ in windows], grid_start)
    load = pwl([(0.0, 0.0), (trim.RAMP, 0.0), (trim.RAMP + trim.LOAD_RISE, trim.TRIM_LOAD)],
               [current for _, _, current in windows], grid_start)
    lines = [
        "* jerboa-rail trim routine through d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuit/jerboa_ldo.spice",
        f".include {root}/benches/fixture.spice",
        f"Vsupply source 0 {supply}",
        "Rsupply source vin 0.1",
        "Csupply vin 0 100n",
        "Xref vref 0 reference",
        "Ren vin en 1k",
        "Xcap vout 0 output_cap cout=0.47u",
        f"Vload load_set 0 {load}",
        "Xload vout 0 load_set electronic_load",
        "Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo",
        "",
        "* the routine in Icarus; its vectors list the most significant bit first",
        f"Aroutine [comp] [{nodes('d_trim', 5)} {nodes('d_dac', bits)} d_done d_miss] routine",
        f".model routine d_cosim simulation=\"ivlng\" sim_args=[\"{sim_name(binary)}\"]",
        "",
        "* trim pin drivers",
        "* The bridges give 0 or 1 V, scaled to the supply, so a pin stays at vin-level CMOS",
        "* over the grid's supplies.",
        f"Atrim [{nodes('d_trim', 5)}] [{nodes('drive', 5)}] pin_driver",
        f".model pin_driver dac_bridge out_low=0 out_high=1 out_undef=0.5 "
        f"t_rise={PIN_EDGE:g} t_fall={PIN_EDGE:g}",
    ]
    lines += [f"Btrim{index} pin{index} 0 v = v(vin) * v(drive{index})" for index in reversed(range(5))]
    lines += [f"Rtrim{index} pin{index} trim{index} 1k" for index in reversed(range(5))]
    lines += [
        "",
        "* The successive-approximation voltmeter is the tester's instrument, outside the IP and",
        "* ideal by intent: a DAC of bridges into binary-weighted resistors, and a comparator that",
        "* reads 1 while vout lies above the DAC node.",
        f"Adac [{nodes('d_dac', bits)}] [{nodes('level', bits)}] dac_driver",
        f".model dac_driver dac_bridge out_low=0 out_high={timing['dac_full_v']:g} "
        f"out_undef={timing['dac_full_v'] / 2:g} t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}",
    ]
    for shift, ohms in enumerate(dac_resistors(bits)):
        index = bits - 1 - shift
        lines.append(f"Rdac{index} level{index} dac_node {ohms:.9g}")
    lines += [
        "Acompare [%vd(vout dac_node)] [comp] comparator",
        ".model comparator adc_bridge in_low=0 in_high=0",
        "",
        "* done flag, read by a measure",
        "Adone [d_done] [done_level] flag_driver",
        ".model flag_driver dac_bridge out_low=0 out_high=1 out_undef=0.5",
        "",
        ".save v(vout) v(dac_node) v(done_level) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)",
        ".control",
        "set num_threads=1",
        f"option temp={trim.TRIM_TEMP:g}",
        f"tran {trim.STEP:g} {window_ends(grid_start, len(windows))[-1]:.9g} uic",
        "meas tran done_at when v(done_level)=0.5 rise=1",
        "echo \"trim_tx_done $&done_at\"",
    ]
    for (name, _, _), finish in zip(windows, window_ends(grid_start, len(windows))):
        lines += [
            f"meas tran vo avg v(vout) from={finish - trim.SETTLE:.9g} to={finish:.9g}",
            f"echo \"trim_point {name} $&vo\"",
        ]
    lines += [".endc", ".end"]
    return lines


# log reading

PASSED = re.compile(r"trim_routine: part (\d+) code (\d+) exact (\S+) first (\S+) second (\S+) "
                    r"verify (\S+) V error (\S+)%")
MISSED = re.compile(r"trim_routine: part \d+ miss: .+")


def parse_routine(log):
    """Code and verify error in percent from the routine's one line in a log."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("trim_routine:")]
    if not lines:
        raise TxError("the routine printed no trim_routine line")
    if len(lines) > 1:
        raise TxError(f"the routine printed {len(lines)} trim_routine lines, not one")
    line = lines[0]
    if MISSED.fullmatch(line):
        raise TxError(f"the part is a miss: {line}")
    match = PASSED.fullmatch(line)
    if not match:
        raise TxError(f"unreadable line: {line}")
    try:
        numbers = [float(text) for text in match.groups()[2:]]
    except ValueError:
        raise TxError(f"unreadable value in: {line}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise TxError(f"a value is not finite in: {line}")
    code = int(match.group(2))
    if code > 31:
        raise TxError(f"code {code} is outside 0 to 31 in: {line}")
    return code, numbers[-1]


def parse_done(log):
    """Time in seconds at which done rose, from the line 'trim_tx_done TIME'."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("trim_tx_done")]
    if len(lines) != 1:
        raise TxError(f"{len(lines)} trim_tx_done lines, not one")
    match = re.fullmatch(r"trim_tx_done (\S+)", lines[0])
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise TxError(f"done never rose: {lines[0]}")
    return value


def grid_error(points):
    """Worst |VOUT - target| / target in percent over (label, vout) points, with its label."""
    try:
        return trim.worst_error(points)
    except trim.TrimError as error:
        raise TxError(str(error)) from None


def judge(log, end):
    """Code, verify error, worst grid error and its label from a log; done must rise by end."""
    code, verify_pct = parse_routine(log)
    done = parse_done(log)
    if done > end + DONE_SLACK:
        raise TxError(f"done rose at {done * 1e6:.3f} us, after the routine's end at {end * 1e6:.3f} us")
    try:
        points = trim.parse_points(log, [name for name, _, _ in grid()])
    except trim.TrimError as error:
        raise TxError(str(error)) from None
    error, worst = grid_error(points)
    return code, verify_pct, error, worst, done


# run

def compile_routine(root, folder):
    binary = os.path.join(folder, TOP_MODULE)
    command = ["iverilog", "-g2012", "-s", TOP_MODULE, "-o", binary,
               os.path.join(root, ROUTINE), os.path.join(root, TOP)]
    print(f"trim_tx: compiling {TOP_MODULE} into {folder}")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise TxError(f"iverilog did not run: {error}") from None
    with open(os.path.join(folder, "icarus.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise TxError(f"iverilog exited with {result.returncode}, see icarus.log")
    return binary


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
    except spicerun.RunError as error:
        print(f"trim_tx: {error}", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    try:
        # read the routine's timing
        with open(os.path.join(root, ROUTINE)) as handle:
            routine_text = handle.read()
        with open(os.path.join(root, TOP)) as handle:
            top_text = handle.read()
        timing = routine_timing(routine_text, top_text)
        end = routine_end(timing)
        print(f"trim_tx: start at {timing['start_ns'] * 1e-3:g} us, last reading ends at {end * 1e6:g} us")

        # compile the routine and run the transient
        binary = compile_routine(root, folder)
        log = spicerun.run(folder, "trim_tx", deck(root, header, netlist, binary, timing), "trim_tx",
                           spicerun.RETRY_STEPS)
        code, verify_pct, error, worst, done = judge(log, end)
    except (TxError, spicerun.RunError, OSError) as error:
        print(f"trim_tx: {error}", file=sys.stderr)
        return 1

    print(f"trim_tx: done rose at {done * 1e6:.3f} us; worst point {worst}")
    print(f"code = {code}")
    print(f"verify_error_pct = {verify_pct:.4f}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
