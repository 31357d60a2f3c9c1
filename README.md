# jerboa-rail

jerboa-rail is a hard-macro linear regulator for IHP SG13G2. It turns the 3.0 to 3.6 V I/O rail
of a mixed-signal SoC into a 1.200 V analog core supply for loads of 0 to 20 mA, with an
external 0.47 to 1 uF ceramic capacitor. Its main figure is output accuracy after production
trim, which a 5-bit code on the feedback divider sets in 0.4% steps.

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

## Pins

| Pin | Level | Notes |
|---|---|---|
| vin | 3.0 to 3.6 V | I/O rail |
| vout | 1.200 V | 0.47 to 1 uF ceramic to vss (10 mOhm, 1 nH) |
| vss | 0 V | |
| vref | 0.90 V | MOS gate, driven through up to 10 kOhm |
| en | vin-level CMOS | low: reference off, pass gate held at vss |
| trim4..trim0 | vin-level CMOS | binary, trim4 is the MSB, a higher code gives a higher output |

The output is 1.200 V / (1 - 0.004 (code - 16)) in a part without mismatch, so code 16 gives
1.200 V and the reach is -6.0% to +6.4%.

## Results

Every figure below comes from the schematic, with estimated wire loads, because the core is not
drawn yet. It is the worst case over the runs of the row, taken from `make test` (the whole
`signoff run signoff/jerboa.toml`). Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, wcs
passives, 3.0 V, -40 C) and fast_hot (ff, bcs passives, 3.6 V, 105 C).

RESULTS_TABLE

CPU time of one run of each bench, at the typical corner, on this machine:

CPU_TABLE

## Use

The project needs `signoff` (the sign-off command on this machine), ngspice 45, the IHP SG13G2
PDK under `$PDK_ROOT`, GNU make and Python 3. Only a run whose last line reads `SIGNOFF PASS` is
signed off. While any row stands in `signoff/pending`, the last line reads `SIGNOFF OPEN` at best.

| Command | What it does |
|---|---|
| `make` | runs the function bench at the typical corner |
| `make test` | runs everything CI runs: unit tests, the generated-netlist check, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make blocks` | runs each block bench at the typical corner |
| `make crossings` | runs each block bench at the crossed corners and writes `doc/crossings.txt` |
| `make stress` | writes the device stress table `doc/device_stress.rst` |
| `make divider` | regenerates `circuit/jerboa_divider.spice` from `circuit/make_divider.py` |
| `make plots` | regenerates the PNG plots in `doc/` (needs matplotlib) |

CI runs `.ci/run`, which calls `make test`.

## Status

What is built: every analog block as first-cut transistors, a bench for every transistor row,
the trim search on transistors, and one planted circuit fault. What is not built yet stands in
`signoff/pending`: the drawn core and its own rule script, the real-number model, the tester
routine, and the faults that come with them. The project has no synthesised logic, so it has no
logic fault, no flow and no timing.

## Repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, and the divider's generator beside its output |
| `benches/` | ngspice decks of the sign-off rows, the bench fixture, and the measurement scripts |
| `benches/blocks/` | block benches and their corner runner |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | unit tests of the measurement scripts, and `tests/faults/` with the planted fault |
| `doc/` | datasheet, design review, failure notes, device stress and plots |
