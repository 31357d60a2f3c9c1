"""ngspice runs of the command benches"""

import os
import re
import subprocess

ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")
STOPPED_AT = re.compile(r"Timestep too small; time = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
TRANSIENT = re.compile(r"tran\s+(\S+)\s+(\S+)(\s+uic)?", re.I)

# A power-up that stops with a time step too small, while the reference ignites and the trim
# and enable buffers switch in subthreshold at 0.5 to 1 V of supply, is repeated with steps
# of at most 0.5, 0.3, 0.2 and then 0.1 us. One mismatch sample stopped at 0.64 V of supply
# with 0.5 and 0.2 us alike and finished with 0.3 us.
RETRY_STEPS = ("0.5u", "0.3u", "0.2u", "0.1u")

# A repeat of a run whose log gives the time where it stopped keeps the deck's own steps and
# holds them to 20 ns within 4 us of every time where a try stopped, halving them where a try
# stops again; only a stop without a time is repeated with the shorter steps above. With the
# power-mode leaf, shorter steps everywhere no longer carried every sample through, cost up to
# five times the run, and a stop moves when the steps change elsewhere.
WINDOW = 4e-6
WINDOW_STEP = 20e-9
WINDOW_LEAST_STEP = 2.5e-9
class RunError(Exception):
    pass


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set") from None


def limit_step(lines, step):
    """Deck lines with every transient held to a largest time step."""
    limited = []
    found = False
    for line in lines:
        if line.strip().lower().startswith("tran "):
            match = TRANSIENT.fullmatch(line.strip())
            if not match:
                raise RunError(f"cannot limit the step of: {line.strip()}")
            start, stop, initial = match.groups()
            line = f"tran {start} {stop} 0 {step}" + (" uic" if initial else "")
            found = True
        limited.append(line)
    if not found:
        raise RunError("the deck has no transient whose step could be limited")
    return limited


def _run_once(folder, name, lines, tool):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{tool}: running {path}")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 and not ABORTED.search(log):
        raise RunError(f"ngspice exited with {result.returncode}, see {name}.log")
    return log


def stop_time(log):
    """Time of the last 'Timestep too small' stop in an ngspice log, or None."""
    found = STOPPED_AT.findall(log)
    return float(found[-1]) if found else None


def add_stop(windows, time):
    """Windows (start, stop, step) with a fine window at time, or a finer one where it stopped again."""
    windows = list(windows)
    for index, (start, stop, step) in enumerate(windows):
        if start <= time <= stop:
            windows[index] = (start, stop, max(step / 2, WINDOW_LEAST_STEP))
            return windows
    return windows + [(max(time - WINDOW, 0.0), time + WINDOW, WINDOW_STEP)]


def step_source(windows):
    """Deck lines of a source whose wave has a corner every step inside each window."""
    corners = {0.0}
    for start, stop, step in windows:
        count = int(round((stop - start) / step))
        corners.update(round(start + index * step, 13) for index in range(count + 1))
    wave = " ".join(f"{time:.7e} 0" for time in sorted(corners))
    return ["* corners that hold the steps short where an earlier try stopped",
            f"Vstep_hold step_hold 0 pwl({wave})", "Rstep_hold step_hold 0 1k"]


def with_windows(lines, windows):
    """Deck lines with the step source put in ahead of the control section or the end."""
    if not windows:
        return list(lines)
    for index, line in enumerate(lines):
        if line.strip().lower() in (".control", ".end"):
            return lines[:index] + step_source(windows) + lines[index:]
    raise RunError("the deck has no .control or .end line to put the step source ahead of")


def run(folder, name, lines, tool, retry_steps=()):
    """Write NAME.sp in folder, run it and return its log, failing on any abort.

    A transient that stops with a time step too small is run again, once for each entry of
    retry_steps: with short steps around every time where a try stopped, or, where the log
    gives no time, with its steps held to that entry. The log of the first run that finishes
    is returned.
    """
    log = _run_once(folder, name, lines, tool)
    attempt = name
    windows = []
    for number, step in enumerate(retry_steps, start=1):
        if not ABORTED.search(log):
            break
        stopped = stop_time(log)
        if stopped is None:
            print(f"{tool}: {attempt} stopped with no time given; running it again with steps of at most {step}")
            retry = limit_step(lines, step)
        else:
            windows = add_stop(windows, stopped)
            print(f"{tool}: {attempt} stopped with a time step too small at {stopped:.4g} s; "
                  f"running it again with short steps there")
            retry = with_windows(lines, windows)
        attempt = f"{name}_retry{number}"
        log = _run_once(folder, attempt, retry, tool)
    if ABORTED.search(log):
        raise RunError(f"ngspice aborted the simulation, see {attempt}.log")
    return log
