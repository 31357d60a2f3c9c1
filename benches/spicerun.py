"""ngspice runs of the command benches"""

import os
import re
import subprocess

ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")
TRANSIENT = re.compile(r"tran\s+(\S+)\s+(\S+)(\s+uic)?", re.I)

# A power-up that stops with a time step too small, while the reference ignites and the trim
# and enable buffers switch in subthreshold at 0.5 to 1 V of supply, is repeated with steps
# of at most 0.5, 0.3, 0.2 and then 0.1 us. One mismatch sample stopped at 0.64 V of supply
# with 0.5 and 0.2 us alike and finished with 0.3 us.
RETRY_STEPS = ("0.5u", "0.3u", "0.2u", "0.1u")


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


def run(folder, name, lines, tool, retry_steps=()):
    """Write NAME.sp in folder, run it and return its log, failing on any abort.

    A transient that stops with a time step too small is run again with its steps held to
    each of retry_steps in turn, and the log of the first run that finishes is returned.
    """
    log = _run_once(folder, name, lines, tool)
    attempt = name
    for number, step in enumerate(retry_steps, start=1):
        if not ABORTED.search(log):
            break
        print(f"{tool}: {attempt} stopped with a time step too small; running it again with steps of at most {step}")
        attempt = f"{name}_retry{number}"
        log = _run_once(folder, attempt, limit_step(lines, step), tool)
    if ABORTED.search(log):
        raise RunError(f"ngspice aborted the simulation, see {attempt}.log")
    return log
