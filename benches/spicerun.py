"""ngspice runs of the command benches"""

import os
import re
import subprocess

ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")


class RunError(Exception):
    pass


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set") from None


def run(folder, name, lines, tool):
    """Write NAME.sp in folder, run it and return its log, failing on any abort."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{tool}: running {path}")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {name}.log")
    if ABORTED.search(log):
        raise RunError(f"ngspice aborted the simulation, see {name}.log")
    return log
