#!/usr/bin/env python3
"""Datasheet plots from the benches at the typical corner"""

import math
import os
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402
import loopgain  # noqa: E402
import spicerun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
# The extracted core comes first, because ngspice keeps the first definition of a subcircuit.
HEADER = f"""* typical corner
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 cout=4.7e-7
.options method=gear reltol=1e-4 rshunt=1e12 pivrel=0.1 abstol=1e-10 vntol=1e-5
.include {ROOT}/build/extracted/jerboa_core.spice
"""



def ngspice(folder, name, lines):
    os.environ["PDK"] = "ihp-sg13g2"
    shutil.copy(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    spicerun.run(folder, name, lines, "plots", spicerun.RETRY_STEPS)


def waveform(deck, vectors, name):
    """Run a transient bench and return its time and the named vectors."""
    folder = os.path.join(OUT, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(os.path.expandvars(HEADER))
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        circuit, control = acbench.split_deck(handle.read())
    circuit = acbench.absolute_includes(circuit, os.path.join(ROOT, "benches"))
    circuit = [line for line in circuit if not line.lower().startswith(".save")]
    transient = next(line for line in control if line.startswith("tran "))
    lines = ["* plot of " + deck, ".include header.spice"] + circuit
    lines += [".control", "set num_threads=1", "set wr_singlescale", transient]
    lines += ["wrdata wave.dat " + " ".join(vectors), ".endc", ".end"]
    ngspice(folder, name, lines)
    rows = [list(map(float, line.split())) for line in open(os.path.join(folder, "wave.dat")) if line.strip()]
    return [row[0] for row in rows], [[row[1 + i] for row in rows] for i in range(len(vectors))]


def loop_curves(iload, cout):
    folder = os.path.join(OUT, f"loop_{iload}_{cout}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(os.path.expandvars(HEADER))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("* cells come from the deck's own includes\n")
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder,
                      SIGNOFF_ILOAD=str(iload), SIGNOFF_COUT=str(cout), PDK="ihp-sg13g2")
    shutil.copy(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    if acbench.main([os.path.join(ROOT, "benches", "loop.sp"), "--loop"]) != 0:
        raise RuntimeError("the loop bench failed")
    frequency, (v1, i1, _, _, _) = loopgain.read_columns(os.path.join(folder, "loop_v.dat"), 5)
    _, (v2, i2) = loopgain.read_columns(os.path.join(folder, "loop_i.dat"), 2)
    gain = [loopgain.tian_gain(*p) for p in zip(v1, i1, v2, i2)]
    phase, previous = [], 0.0
    for value in gain:
        angle = math.degrees(math.atan2(value.imag, value.real))
        while angle - previous > 180:
            angle -= 360
        while angle - previous < -180:
            angle += 360
        phase.append(angle)
        previous = angle
    return frequency, [20 * math.log10(abs(g)) for g in gain], phase


def main():
    os.makedirs(OUT, exist_ok=True)
    if not os.path.isfile(os.path.join(ROOT, "build", "extracted", "jerboa_core.spice")):
        print("plots: no extracted core, run make plots", file=sys.stderr)
        return 1

    # start-up and load steps
    time, (vin, vout) = waveform("function.sp", ["v(vin)", "v(vout)"], "function")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot([t * 1e6 for t in time], vin, label="vin")
    axis.plot([t * 1e6 for t in time], vout, label="vout")
    for start, label in ((500, "0.5 mA"), (800, "10 mA"), (1100, "20 mA")):
        axis.axvline(start, color="grey", linewidth=0.5)
        axis.text(start + 10, 2.0, label, fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Power-up and load steps, code 16, typical (extracted core, bench function)", fontsize=9)
    axis.legend(loc="right")
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "startup_typical.png"), dpi=100)

    # loop gain
    figure, (magnitude, angle) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for iload, cout in ((0.02, 4.7e-7), (0.02, 1e-6), (2e-4, 4.7e-7)):
        frequency, gain_db, phase = loop_curves(iload, cout)
        label = f"{iload * 1e3:g} mA, {cout * 1e6:g} uF"
        magnitude.semilogx(frequency, gain_db, label=label)
        angle.semilogx(frequency, phase, label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-60, 100)
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    magnitude.set_title("Loop gain, Tian probe at fb, typical (extracted core, bench loop)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "loop_typical.png"), dpi=100)

    # load step
    time, (vout,) = waveform("load_step.sp", ["v(vout)"], "load_step")
    figure, axis = plt.subplots(figsize=(6, 3))
    window = [(t, v) for t, v in zip(time, vout) if 350e-6 <= t <= 600e-6]
    axis.plot([t * 1e6 for t, _ in window], [v * 1e3 for _, v in window])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (mV)")
    axis.set_title("0.2 to 20 mA and back, 1 us edges, 0.47 uF, typical (extracted core, bench load_step)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "load_step_typical.png"), dpi=100)

    # short and recovery
    time, (vout, current) = waveform("short.sp", ["v(vout)", "i(vmeter)"], "short")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot([t * 1e6 for t in time], vout, label="vout (V)")
    axis.plot([t * 1e6 for t in time], [i * 10 for i in current], label="output current (A x 10)")
    axis.set_xlabel("time (us)")
    axis.set_title("Output short of 0.1 Ohm from 300 to 600 us, typical (extracted core, bench short)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, "short_typical.png"), dpi=100)
    print("plots: wrote doc/startup_typical.png, loop_typical.png, load_step_typical.png, short_typical.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
