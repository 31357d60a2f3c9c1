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

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Output error, code 16, 0/10/20 mA (function) | at most 3% | 0.28% | 0.24% | 0.38% | bench function |
| Start-up error, 10 us and 1 ms ramps, en raised (startup) | at most 3% | 0.15% | 0.08% | 0.26% | bench startup |
| Error after trim, worst of 10 mismatch samples (accuracy) | at most 1.0% | 0.70% | 0.73% | 0.67% | command bench trim |
| Untrimmed error, 3 sigma of 30 samples (stretch) | within 3% | -0.42% to 0.52% | | | bench untrimmed |
| Undershoot, 0.2 to 20 mA in 1 us, 0.47 uF | at most 50 mV | 4.5 mV | 3.2 mV | 6.9 mV | bench load_step |
| Load regulation, 0 to 20 mA | at most 10 mV | 5.1 mV | 3.8 mV | 7.7 mV | bench load_reg |
| Line regulation, 3.0 to 3.6 V, 0 and 20 mA (stretch) | at most 0.5 mV/V | 0.503 mV/V (missed) | 0.373 mV/V | 0.758 mV/V (missed) | bench line_reg |
| Phase margin, 0 to 20 mA, 0.47 and 1 uF | at least 45 deg | 59.5 deg | 51.1 deg | 68.9 deg | command bench loop |
| DC loop gain, same cases | at least 30 dB | 43.3 dB | 46.7 dB | 35.8 dB | command bench loop |
| PSRR at 100 kHz, 10 mA, 0.47 uF | at least 40 dB | 60.2 dB | 60.0 dB | 60.2 dB | command bench psrr |
| Short-circuit current | 30 to 60 mA | 43.6 mA | 37.7 mA | 51.4 mA | bench short |
| Recovery 200 us after the short | at most 1% | 0.00% | 0.00% | 0.00% | bench short |
| Quiescent current, no load | at most 300 uA | 268 uA | | | bench iq |
| Second-stage current at 20 mA, 3.0 V, own temperature and 105 C (own row) | at least 20 uA | 30.1 uA | 25.8 uA | 34.8 uA | bench headroom |
| Model against transistors | at most 2 mV | not built | | | pending |
| Tester routine on transistors | at most 1% | not built | | | pending |
| Tester routine over 1,000 model parts (stretch) | 0 misses | not built | | | pending |

CPU time of one run of each bench, at the typical corner, on this machine:

| Bench | Runs at a corner | CPU a run |
|---|---|---|
| function | 1 | 11 s |
| startup | 1 (four parts) | 79 s |
| loop | 8 | 11 s |
| psrr | 1 | 9 s |
| load_step | 1 | 10 s |
| load_reg | 1 | 10 s |
| line_reg | 1 | 9 s |
| short | 1 | 13 s |
| iq | 1 | 11 s |
| untrimmed | 30 samples, typical only | 6 s |
| headroom | 10 samples | 10 s |
| trim | 10 samples | 45 s |

The whole of `.ci/run` took 360 to 426 s on 8 cores in three clean-clone runs, the planted fault included.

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

`make crossings` was run on the schematic: the bias, divider and current-limit block benches and
the function bench work at all eight crossed corners (typical, slow_cold, fast_hot, slow_hot_low,
fast_cold_high, fast_hot_low, slow_cold_bcs and fast_hot_wcs). The function bench's error is at
most 0.47% there (fast_hot_wcs and slow_hot_low), and the results are in `doc/crossings.txt`.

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
