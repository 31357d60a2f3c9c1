# jerboa-rail

jerboa-rail is a hard-macro linear regulator for IHP SG13G2. It turns the 3.0 to 3.6 V I/O rail
of a mixed-signal SoC into a 1.200 V analog core supply for loads of 0 to 20 mA, with an
external 0.47 to 1 uF ceramic capacitor. Its main figure is output accuracy after production
trim, which a 5-bit code on the feedback divider sets in 0.4% steps.

## Placing the macro

The macro `jerboa_ldo` is 366.9 um wide and 222.1 um high. `make layout` draws it into
`build/gds/jerboa_ldo.gds` (with its three leaves beside it), and `layout/jerboa_ldo.lef` is its
LEF abstract, written from that GDS by `layout/lef.py` (`make lef`; `make lef-update` refreshes
the committed copy). No GDS is committed. The supply pins sit on TopMetal1 at the top edge, and
the signal pins on Metal4 at the left edge:

| Pin | Layer, edge | Box (um) | Level | Notes |
|---|---|---|---|---|
| vin | TopMetal1, top | 300.51-306.51, 203.11-222.11 | 3.0 to 3.6 V | I/O rail, 60 mA in a short |
| vout | TopMetal1, top | 361.91-366.91, 203.11-222.11 | 1.200 V | 0.47 to 1 uF ceramic to vss (10 mOhm, 1 nH) |
| vss | TopMetal1, top | 150.20-160.20, 210.11-222.11 | 0 V | |
| vref | Metal4, left | 0-2, 120.02-120.62 | 0.90 V | MOS gate, driven through up to 10 kOhm |
| en | Metal4, left | 0-2, 108.02-108.62 | vin-level CMOS | low: reference off, pass gate held at vss |
| trim4..trim0 | Metal4, left | 0-2, y centres 159.67 to 149.67 in 2.5 um steps | vin-level CMOS | binary, trim4 is the MSB, a higher code gives a higher output |

The abstract blocks Metal1 to TopMetal1 over the cell except at the pins, so TopMetal2 may pass
over it. Wire vin and vout with at least 4 um of TopMetal1. The feedback divider is taken at the
vout pin, so the drop along the macro's own output strap is inside the loop.

The output is 1.200 V / (1 - 0.004 (code - 16)) in a part without mismatch, so code 16 gives
1.200 V and the reach is -6.0% to +6.4%.

![macro layout](doc/macro_layout.png)

## Circuit

The pass device is an sg13_hv NMOS source follower. Its gate is driven at low impedance by an
sg13_hv common-source stage whose load is an hv PMOS current source I_P in parallel with R_L
from gate to output. The first stage of the error amplifier, an sg13_lv NMOS pair with an lv
PMOS mirror, runs from the regulated output (the self-powered technique described in the Method
section of "A high-stability voltage regulator with transient-response enhancement and improved
PSR"). With the output at zero the first stage is unpowered, the second stage is off, and I_P
through R_L pulls the gate up, so the regulator starts by itself. A drain-side sense resistor
feeds a PTAT current limit, and a VGS/R reference with a start-up leg biases everything on vin.

```
 vin ──┬──────────┬─────────────────┬─────────────[R_S rsil]──┐ sense
       │          │ pbias           │                          │
  ┌────┴────┐     │  ┌──────────────┴────────────┐   ┌────────┴────────┐
  │ bias    ├─────┴─►│ I_P (22 x 10 uA) ║ R_L     │   │ ilim: PTAT pair │
  │ VGS/R,  │        │ hv CS, 16 x (2/0.5 um)    │◄──┤ against R_S,    │
  │ start-up│        │ lv PMOS transconductor    │   │ pulls gate down │
  └────┬────┘        └──────┬──────────▲─────────┘   └─────────────────┘
   en ─┘                    │ gate     │ v1
                            ▼          │
                   pass hv NMOS 700 um ┼──────────────────► vout ──┬── bleeder
                                       │                           │
                 ┌─────────────────────┴─────┐ fb  ┌───────────────┴────────┐
   vref ────────►│ lv pair, lv mirror on vout│◄────┤ rppd string of 332 units│◄── trim4..trim0
                 └───────────────────────────┘     │ and a 32-tap hv tree    │
                                                   └─────────────────────────┘
```

## Results

Every figure below simulates the three extracted leaves (the core, the pass group and the
divider, each drawn and extracted with capacitance only, in one netlist), except the short on the
whole macro, which simulates the extracted macro (`signoff/jerboa_ldo.toml`), and the leaves'
own rows, each on its extracted leaf. Each figure is the worst over the runs of its row at that
corner, from the CI run of `make test` on a clean clone (`signoff run` of each configuration),
the same benches that `signoff sim CONFIG BENCH --corner CORNER` runs one at a time. Corners
are typical (tt, 3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C) and fast_hot (ff, bcs
passives, 3.6 V, 105 C).

| Row | Limit | typical | slow_cold | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| Output error, code 16, 0/10/20 mA (function) | at most 3% | 0.29% | 0.25% | 0.39% | extracted leaves | bench function |
| Start-up error, 10 us and 1 ms ramps, en raised (startup) | at most 3% | 0.15% | 0.08% | 0.26% | extracted leaves | bench startup |
| Error after trim, worst of 10 mismatch samples (accuracy) | at most 1.0% | 0.57% | 0.60% | 0.56% | extracted leaves | command bench trim |
| Untrimmed error, 3 sigma of 30 samples (stretch) | within 3% | -0.54% to 0.33% | | | extracted leaves | bench untrimmed |
| Undershoot, 0.2 to 20 mA in 1 us, 0.47 uF | at most 50 mV | 4.6 mV | 3.3 mV | 6.9 mV | extracted leaves | bench load_step |
| Load regulation, 0 to 20 mA | at most 10 mV | 5.2 mV | 3.9 mV | 7.8 mV | extracted leaves | bench load_reg |
| Line regulation, 3.0 to 3.6 V, 0 and 20 mA (stretch) | at most 0.5 mV/V | 0.507 mV/V (missed) | 0.377 mV/V | 0.760 mV/V (missed) | extracted leaves | bench line_reg |
| Phase margin, 0 to 20 mA, 0.47 and 1 uF | at least 45 deg | 61.1 deg | 53.0 deg | 70.4 deg | extracted leaves | command bench loop |
| DC loop gain, same cases | at least 30 dB | 43.3 dB | 46.7 dB | 35.9 dB | extracted leaves | command bench loop |
| Phase margin at 20 mA and 0.47 uF, 10 mismatch samples (own row) | at least 45 deg | 59.7 deg | 50.6 deg | 69.6 deg | extracted leaves | command bench loop |
| PSRR at 100 kHz, 10 mA, 0.47 uF | at least 40 dB | 59.9 dB | 59.6 dB | 59.9 dB | extracted leaves | command bench psrr |
| Short-circuit current | 30 to 60 mA | 43.6 mA | 37.7 mA | 51.6 mA | extracted leaves | bench short |
| Recovery 200 us after the short | at most 1% | 0.00% | 0.00% | 0.00% | extracted leaves | bench short |
| Short-circuit current through the macro's own wiring (jerboa_ldo configuration) | 30 to 60 mA | 43.6 mA | 37.7 mA | 51.6 mA | whole extracted macro | bench short of `signoff/jerboa_ldo.toml` |
| Recovery after that short (jerboa_ldo configuration) | at most 1% | 0.00% | 0.00% | 0.00% | whole extracted macro | same |
| Quiescent current, no load | at most 300 uA | 267 uA | | | extracted leaves | bench iq |
| Second-stage current at 20 mA, 3.0 V, own temperature and 105 C, 10 samples (own row) | at least 20 uA | 29.0 uA | 24.9 uA | 33.6 uA | extracted leaves | bench headroom |
| Core driving its next stage, 0 and 20 mA (core configuration) | at most 3% | 0.29% | 0.25% | 0.39% | extracted core | bench core |
| Gate-drive room of the pass group at 20 mA and 3.0 V (pass configuration) | at least 0.15 V | 0.534 V | 0.463 V | 0.596 V | extracted pass group | bench pass |
| Tap ratio against design at codes 0, 16 and 31 (divider configuration) | at most 0.1% | 0.0008% | 0.0008% | 0.0007% | extracted divider | bench ratio |
| Model against transistors, all 32 codes at 4.5 mA | at most 2 mV | 0.132 mV | 0.031 mV | 0.073 mV | model against extracted leaves | command bench model |
| Model against transistors, all 32 codes at 0 and 20 mA, code 16 at 3.0 and 3.6 V (own row) | at most 2 mV | 0.165 mV | 0.047 mV | 0.346 mV | model against extracted leaves | command bench model, run line |
| Tester routine on transistors, read over 0 to 20 mA and 3.0 to 3.6 V | at most 1% | 0.305% | | | extracted leaves, routine through d_cosim | command bench trim_tx |
| Tester routine over 1,000 model parts (stretch) | 0 misses | 0 misses | | | real-number model, typical set | command bench trim_model |

On transistors the routine chose code 16 and read its own verify error as -0.070% (trim_tx). Over
the 1,000 model parts it used codes 15 to 17, with a verify error of mean -0.013%, sigma 0.113%
and worst -0.202% (trim_model, histogram in the datasheet). The model's parameters at each corner,
and the runs they come from, are listed in the datasheet.

The tester condition is 27 C, 3.3 V and 4.5 mA. Bench load_reg prints the load whose output is the
middle of the 0 and 20 mA outputs as `midpoint_load_ma`: 4.61 mA at typical, 4.19 mA at
slow_cold and 5.00 mA at fast_hot (extracted leaves). The 4.5 mA load sits 0.03, -0.06 and 0.18 mV
from that middle (`trim_load_offset_mv`), and the trim search and the untrimmed bench use it.

The gate-drive row reads the second-stage current from a mismatch-free replica of the 16
second-stage units, biased at the settled voltages of the nets `xea_tdiode` and `gate`, because
extraction renumbers the core's devices. A copy of the bench that also summed the 16 device
currents, run once on the schematic at slow_cold with 10 samples, read -4.3% to +3.4% from the
replica.

CPU time of each bench in the CI run of `make test` on a clean clone, with all three leaves
extracted: the time of each run folder (first to last file written), summed over the bench's
runs at the three corners, read once from the clone's `build/signoff/`. The five configurations
run side by side and signoff runs eight ngspice processes at a time on the eight cores, so each
figure includes the sharing of the machine; a run alone takes about half.

| Bench | Configuration | Runs in CI | CPU in CI | Longest run |
|---|---|---|---|---|
| trim (probe, then verify at -40, 27 and 105 C) | jerboa | 30 | 3,561 s | 205 s |
| loop, rows phase_margin, loop_gain and phase_margin_mismatch | jerboa | 54 | 1,504 s | 64 s |
| startup (four parts in one deck) | jerboa | 3 | 1,242 s | 463 s |
| headroom | jerboa | 30 | 1,350 s | 130 s |
| model (char, codes, loop and line in ngspice, two at a time, and Icarus) | jerboa | 3 | 1,266 s | 515 s |
| untrimmed | jerboa | 30 | 268 s | 12 s |
| function | jerboa | 3 | 268 s | 143 s |
| trim_tx | jerboa | 1 | 213 s | 213 s |
| short | jerboa | 3 | 152 s | 73 s |
| load_reg | jerboa | 3 | 125 s | 60 s |
| iq | jerboa | 1 | 135 s | 135 s |
| line_reg | jerboa | 3 | 93 s | 45 s |
| trim_model (1,000 parts in 4 Icarus runs) | jerboa | 1 | 162 s | 162 s |
| load_step | jerboa | 3 | 73 s | 26 s |
| psrr | jerboa | 3 | 42 s | 17 s |
| core (en raised with the supply present) | jerboa_core | 3 | 184 s | 100 s |
| pass | jerboa_pass | 3 | 8 s | 3 s |
| ratio | jerboa_divider | 3 | 33 s | 15 s |
| short on the whole macro | jerboa_ldo | 3 | 235 s | 85 s |
| `make kelvin` | | 2 extractions and solves | 55 s | |
| `make lef` | | 1 | 1 s | |
| `make loop-trace` (not in CI) | | 3 corners, 0 and 20 mA, schematic | 40 s | |

The start-up fault is caught by the core bench (`signoff/jerboa_core.toml`) instead of the
start-up bench, which saves about 430 s of CPU a CI run.

The trim search, the untrimmed bench, the small-signal benches and the gate-drive bench's 105 C
point start from an operating point that each deck prints and holds to its settled output or to
the regulating window, because a third of their power-ups stopped with a time step too small
(failure note F-32). Start-up from a supply ramped from zero is proved by the start-up,
function, core and gate-drive benches. A transient that ngspice stops with a time step too small
during power-up is run again with shorter steps by the bench's command, which says so in its log
(failure note F-19); in the CI run above 19 runs were repeated so, 12 of them in the gate-drive
bench.

## Layout

Each leaf is drawn with klayout.db from the kit's PCells, one device at a time, and wired by its
own script; `layout/jerboa_ldo.py` places the three leaves and wires them. `layout/parts.py`
holds the small drawing steps they share.

| Cell | Script | Size | Contents |
|---|---|---|---|
| jerboa_core | `layout/jerboa_core.py` with `bias.py`, `amplifier.py`, `limit.py` | 367 x 129 um | bias with the 25-unit PMOS array, pull-up I_P, resistor row and start-up leg; the ABBA input pair, mirror and 1 to 16 hv mirror; the 3 by 3 current-limit array and its 3 pF capacitor; ports on Metal4 tracks along the top |
| jerboa_pass | `layout/jerboa_pass.py` | 119.5 x 71.4 um | the 700 um follower as 35 fingers of 20 um in a tie ring, the ten rsil strips of R_S, the bleeder, and straps sized for 60 mA |
| jerboa_divider | `layout/jerboa_divider.py` | 139.2 x 54.2 um | 332 rppd units in seven rows of 43 and a tap row of 31 with end dummies, upper and lower parts on one centroid, the five-level tree |
| jerboa_ldo | `layout/jerboa_ldo.py` | 366.9 x 222.1 um | the core along the bottom, the divider and the pass group above it |

Every leaf and the macro have a configuration of their own in `signoff/`, which finds no DRC
item, matches LVS, extracts the cell and judges one row on it. `make rules` measures LU.b and the
wide-line spacings on the finished macro with `layout/rules.py`: the largest distance from N+
active outside a well to a substrate tie is 12.0 um (limit 20 um), the least space beside Metal1
wider than 0.3 um is 0.32 um (limit 0.22 um) and beside Metal2 to Metal5 wider than 0.39 um
0.28 um (limit 0.24 um), and no line wider than 10 um and no TopMetal2 has a neighbour within
2 um of its rule. Antenna and density rules are not run.

Extraction here gives capacitance only, so `make kelvin` measures the metal resistance that the
load current shares with each tap of the current limit on the finished macro, with KLayout's
resistance extractor and the kit's sheet and via resistances (`layout/kelvin.py`). The vin tap
shares 0.012 mOhm and the sense tap 0.004 mOhm, which moves the 1.83 Ohm limit by less than
0.001%; the check fails above 5 mOhm.

## Use

The project needs `signoff` (the sign-off command on this machine), ngspice 45 with XSPICE and
its d_cosim shim for Icarus (`ivlng.so`, `ivlng.vpi` and `libvvp.so` beside ngspice's code
models), Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 and a Python
with the klayout and NumPy modules (`$PYTHON_EXE`, or `python3`). Only a run whose last line reads `SIGNOFF PASS` is signed off.
While any row stands in `signoff/pending`, the last line reads `SIGNOFF OPEN` at best.

| Command | What it does |
|---|---|
| `make` | draws every cell and runs the function bench at the typical corner |
| `make test` | runs everything CI runs: unit tests, the generated-netlist check, the drawing of every cell, the LEF, the rule script and the Kelvin check on the macro, the model's and the trim routine's self-checking benches, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make model-check` | runs the model's self-checking bench in Icarus |
| `make tester-check` | runs the trim routine's self-checking bench around the model |
| `make model-typical` | characterises the model at the typical corner and writes `model/typical/jerboa_params.svh` |
| `make spreads` | runs 30 mismatch samples of bench spread and writes the part spreads `model/spreads.csv` |
| `make layout` | draws the core, the pass group, the divider and the macro into `build/gds/` |
| `make lef` | writes the macro's LEF abstract `build/lef/jerboa_ldo.lef` from its GDS |
| `make lef-update` | copies it to the committed `layout/jerboa_ldo.lef` |
| `make rules` | measures LU.b and the wide-line spacings on the drawn macro |
| `make kelvin` | measures the metal resistance shared by the load current and the current limit's taps |
| `make picture` | redraws `doc/core_layout.png` and `doc/macro_layout.png` |
| `make loop-trace` | prints the return ratio of each path from the output to the gate, on the schematic, into `doc/loop_trace.txt` |
| `make blocks` | runs each block bench at the typical corner |
| `make crossings` | runs each block bench and the function bench at the crossed corners and writes `doc/crossings.txt` |
| `make stress` | writes the device stress table `doc/device_stress.rst` |
| `make divider` | regenerates `circuit/jerboa_divider.spice` from `circuit/make_divider.py` |
| `make plots` | regenerates the PNG plots in `doc/` from the extracted core and the 1,000 model parts (needs matplotlib) |

CI runs `.ci/run`, which calls `make test`.

`make crossings` was run once on the drawn macro's leaves. Every block bench and the function
bench read the extracted core, pass group and divider (the bias and current-limit sense blocks
are schematic), at all eight crossed corners (typical, slow_cold, fast_hot, slow_hot_low,
fast_cold_high, fast_hot_low, slow_cold_bcs and fast_hot_wcs). The function bench's error is at
most 0.48% there (slow_hot_low), and the block bench of the current limit reads 37.8 to 52.7 mA.
Two function runs (typical and slow_cold_bcs) stopped with a time step too small at power-up and
finished when repeated with steps of at most 0.5 us. The results are in `doc/crossings.txt`.

## Model and tester routine

`model/jerboa_ldo.sv` is the real-number model for chip-level runs: vin, vref and vout as reals,
en and trim4..trim0 as logic, and the load current `iout` as a real input. Its body follows its
equations (the divider law linear in 1/VOUT, the load line as a resistance and a log of the load
that steepens at low outputs, the loop gain with the first-stage and gate poles, the pass device
linearised at the trim point, the output node with its capacitor, the current limit as a clamp).
Compile it with `iverilog -g2012 -I model/typical ...`; the include path picks the parameter set.
The command bench model characterises it on the extracted leaves at each corner and holds it to
the transistors at all 32 codes at the trim load, and at every code at 0 and 20 mA.

`tester/trim_routine.sv` is the production routine, a tester program written as a SystemVerilog
bench: codes 8 and 24 at the tester condition, 1/VOUT interpolated to 1.200 V, the nearest code
applied and verified within 0.25%, and every part that fails listed as a miss with its reason. It
reads the output through a successive-approximation voltmeter. It runs around the model in its
self-checking bench and over 1,000 drawn parts, and on transistors in ngspice through d_cosim.

The project has no synthesised logic: the trim pins are driven from outside the macro, and the
routine is a tester bench. So it has no OpenROAD flow and no timing.

## Status

Everything the specification asks for is built, and the macro is whole: every analog block as
transistors, the core, the pass group and the divider drawn and signed off in their own
configurations, the macro that places them signed off with its LEF abstract and the short on the
whole extracted macro, every row simulated with all three leaves extracted, the real-number model
with its characterisation, and the tester routine on the model and on transistors.
`signoff/pending` holds the stretch row line_regulation, which is missed at typical and fast_hot,
and the later work that is not built: the power-down with a defined wake-up and its ready output,
and the dynamic-load transient enhancer.

| Fault | What it plants | Caught by |
|---|---|---|
| `tests/faults/startup_leg_open.patch` | the start-up injector drives an unused net, in the schematic and the drawn bias group | core_regulation row (core bench, en raised with the supply present) |
| `tests/faults/trim3_select_swapped.patch` | trim3's buffer outputs are swapped, so each code selects the tap of code XOR 8; moves the model's OFFSET from -0.066% to -3.18% | function row |
| `tests/faults/routine_rounds_down.patch` | the trim routine truncates the interpolated code instead of rounding it | `make tester-check` (37 parts of which 14 fail) |
| `tests/faults/tail_via_missing.patch` | the via joining the tail to the input pair is left out of the drawing | LVS of the core |
| `tests/faults/divider_tap_off_by_one.patch` | code 16's first-level switch of the drawn divider is wired to the next tap down | tap_ratio row of the divider (0.40% against 0.1%) |
| `tests/faults/vin_tap_on_feed.patch` | the current limit's vin side is taken off the vin pin stub, through the feed | `make kelvin` (130 mOhm against 5 mOhm) |

The last run of `.ci/run` on a clean clone, with an empty HOME, took 1,468 s (24 minutes) of wall
time on this machine's 8 cores, the planted faults included, against the aim of 25 minutes, with
10,500 s of run-folder time in the main configuration's benches (the table above). Earlier
trees took from 1,323 s to 2,022 s on the same machine, so the margin is small. The first run
with all three leaves extracted took 2,800 s and failed (failure notes F-32 to F-34).

## Repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the divider's generator beside its output |
| `layout/` | the drawing scripts of the core and its groups, the pass group, the divider and the macro, the committed LEF abstract, the LEF writer, the rule script, the Kelvin check and the picture script |
| `benches/` | ngspice decks of the sign-off rows, the bench fixture, and the measurement scripts |
| `benches/blocks/` | block benches and their corner runner |
| `model/` | the real-number model, its code-sweep bench, its self-checking bench, the typical parameter set and the part spreads |
| `tester/` | the trim routine, its self-checking bench, the 1,000-part bench and the d_cosim top |
| `signoff/` | the configurations, the copied limits and the pending list |
| `tests/` | unit tests of the measurement and rule scripts, and `tests/faults/` with the planted faults |
| `doc/` | datasheet, design review, failure notes, device stress and plots |
