jerboa-rail datasheet
=====================

jerboa-rail is a linear regulator hard macro for IHP SG13G2. It makes a trimmed 1.200 V supply
for analog cores from the 3.0 to 3.6 V I/O rail, at loads of 0 to 20 mA, with an external 0.47 to
1 uF ceramic capacitor. You supply the 0.90 V reference, the enable and a 5-bit trim code, which
the production tester sets once for each part. A real-number SystemVerilog model stands in for
the transistors in chip-level runs.

Each figure names the run that made it and says where it comes from: the extracted leaves (the
core, the pass group and the divider, each drawn and extracted with capacitance only, in one
netlist), the whole extracted macro, or the real-number model. The corners are typical (tt,
3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C) and fast_hot (ff, bcs passives, 3.6 V,
105 C).

Operation
---------

The output stage is an sg13_hv NMOS source follower (700 um by 0.45 um). Its gate is pulled up
by 22 current sources of 10 uA (I_P) and held towards the output by R_L (7.4 kOhm), and an hv
common-source stage sinks the difference. The error amplifier's first stage runs from the output
itself, so with the output at zero the gate sits at I_P times R_L above the output and the
regulator starts without help. The bias is a VGS/R reference whose resistor is the same rppd unit
as R_L, so the gate drive follows the pass device's threshold. A drain-side sense resistor feeds
a PTAT current limit that pulls the gate down in a short.

The feedback divider is a string of 332 equal rppd units with a 32-tap switch tree. The output is

    VOUT = 1.200 V / (1 - 0.004 (code - 16))

in a part without mismatch, so one step is 4.24 mV at code 0 and 5.43 mV at code 31, and the
reach is -6.0% to +6.4%.

Power-up needs no sequencing: raise vin with en tied to it, or raise en later. With en low the
reference is off, the pass gate is held at vss and the output discharges through its load and
the divider's 83 kOhm.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Notes
   * - vin
     - supply
     - 3.0 to 3.6 V
     - I/O rail
   * - vout
     - output
     - 1.200 V
     - 0.47 to 1 uF ceramic to vss, 10 mOhm and 1 nH
   * - vss
     - supply
     - 0 V
     -
   * - vref
     - input
     - 0.90 V
     - MOS gate, source impedance up to 10 kOhm
   * - en
     - input
     - vin-level CMOS
     - low turns the reference off and holds the pass gate at vss
   * - trim4..trim0
     - input
     - vin-level CMOS
     - binary code, trim4 is the MSB, a higher code gives a higher output

The trim pins are driven from outside the macro, from fuses or a register of the chip, and the
macro holds no logic of its own.

Electrical characteristics
--------------------------

Every figure in this table simulates the three extracted leaves (``signoff run
signoff/jerboa.toml``), except the short on the whole macro, which simulates the extracted macro
(``signoff run signoff/jerboa_ldo.toml``). The last row compares the model with the extracted
leaves.


.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Run
   * - Output error, code 16
     - 0, 10 and 20 mA
     - 0.29%
     - 0.25%
     - 0.39%
     - bench function
   * - Error after trim
     - trimmed at 27 C, 3.3 V, 4.5 mA; read over 0 to 20 mA, 3.0 to 3.6 V, -40 to 105 C;
       worst of 10 mismatch samples
     - 0.57%
     - 0.60%
     - 0.56%
     - command bench trim
   * - Untrimmed error, mean and 3 sigma
     - code 16, 4.5 mA, 30 mismatch samples
     - -0.54% to 0.33%
     -
     -
     - bench untrimmed
   * - Load regulation
     - 0 to 20 mA
     - 5.2 mV
     - 3.9 mV
     - 7.8 mV
     - bench load_reg
   * - Line regulation
     - 3.0 to 3.6 V, worst of 0 and 20 mA
     - 0.507 mV/V
     - 0.377 mV/V
     - 0.760 mV/V
     - bench line_reg
   * - Undershoot
     - 0.2 to 20 mA in 1 us, 0.47 uF
     - 4.6 mV
     - 3.3 mV
     - 6.9 mV
     - bench load_step
   * - Phase margin, least
     - 0, 0.2, 2 and 20 mA with 0.47 and 1 uF
     - 61.1 deg
     - 53.0 deg
     - 70.4 deg
     - command bench loop
   * - DC loop gain, least
     - same cases
     - 43.3 dB
     - 46.7 dB
     - 35.9 dB
     - command bench loop
   * - Supply rejection
     - 100 kHz, 10 mA, 0.47 uF
     - 59.9 dB
     - 59.6 dB
     - 59.9 dB
     - command bench psrr
   * - Short-circuit current
     - output shorted through 0.1 Ohm
     - 43.6 mA
     - 37.7 mA
     - 51.6 mA
     - bench short
   * - Short-circuit current, whole macro
     - the same short through the macro's own straps and pins (whole extracted macro)
     - 43.6 mA
     - 37.7 mA
     - 51.6 mA
     - bench short, ``signoff/jerboa_ldo.toml``
   * - Quiescent current
     - no load, enabled
     - 267 uA
     -
     -
     - bench iq
   * - Start-up error
     - 10 us and 1 ms ramps, en raised with vin present, no load
     - 0.15%
     - 0.08%
     - 0.26%
     - bench startup
   * - Error after the tester routine, one part
     - trimmed by the routine through d_cosim; read over 0 to 20 mA and 3.0 to 3.6 V at 27 C
     - 0.305%
     -
     -
     - command bench trim_tx
   * - Model against transistors, largest difference
     - all 32 codes at the trim load and the corner's supply
     - 0.132 mV
     - 0.031 mV
     - 0.073 mV
     - command bench model

With the reference absent the output parks at about 0.80 V (typical, bench startup, printed as
``vref_late_park_v``) and rises to 1.200 V when the reference arrives. The en-low supply current
is printed at each corner by bench iq as ``iq_off_ua``.

The line regulation misses the stretch goal of 0.5 mV/V at typical (0.507 mV/V) and fast_hot
(0.760 mV/V).

Stability
~~~~~~~~~

.. image:: loop_corners.png

The loop gain is read with a Tian probe at fb (command bench loop, all three leaves extracted).
Two more paths lead from the output back to the pass gate without passing fb. The error
amplifier's first stage runs from the output, so its output v1 moves with the output, and R_L
ties the gate to the output. ``make loop-trace`` splits the amplifier's output net on the
schematic and reads the return ratio of each path near DC with the other two held
(``doc/loop_trace.txt``). A positive return ratio is negative feedback.

.. list-table::
   :header-rows: 1

   * - Return ratio at 20 mA
     - typical
     - slow_cold
     - fast_hot
   * - fb path
     - 66.4
     - 88.6
     - 45.1
   * - First stage's supply
     - -0.235
     - -0.231
     - -0.269
   * - R_L
     - -0.769
     - -0.738
     - -0.792
   * - Local loop (supply and R_L)
     - -1.004
     - -0.970
     - -1.061
   * - All three paths
     - 65.4
     - 87.7
     - 44.0

At full load R_L carries about 170 uA of the 220 uA pull-up, so the second stage runs at about
3 uA and v1 follows the first stage's supply by 1.05 to 1.08. The supply path then turns to
positive feedback, and together with R_L the local loop that is left when fb is opened comes to
-0.97 to -1.06. At no load the supply path is negative feedback (0.28 to 0.98) and the local
loop stays between -0.21 and +0.30.

A local return ratio below -1 gives the loop opened at fb a right-half-plane pole and a negative
DC gain. At fast_hot, 20 mA and 0.47 uF the loop bench reads a DC loop gain of 57.3 dB with the
sign -1 (printed as ``gain_sign``), and the pole lies near 2.0 kHz, where the phase has risen
from -180 to -135 degrees. At typical the local loop sits within 0.4% of -1, so the sign changes
from part to part. Six of the ten mismatch samples read -1 there, and three of ten at slow_cold.

The closed loop is stable all the same. Seen from fb, the Nyquist curve starts on the negative
real axis far to the left of -1 and circles -1 once counter-clockwise, which is what one
right-half-plane pole of the opened loop requires. It crosses unity once, at 1.30 MHz, with 70.4
degrees of margin. The trace agrees, because the three paths together return 44 to 88 at full
load, so the closed loop has negative feedback at DC. Mismatch moves the local loop across -1, so
the row phase_margin_mismatch holds the margin at 20 mA and 0.47 uF to at least 45 degrees in 10
mismatch samples at each corner. The least sample reads 59.7 degrees at typical, 50.6 at
slow_cold and 69.6 at fast_hot.

Supply rejection and transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: psrr_corners.png

.. image:: startup_slow_cold.png

.. image:: startup_typical.png

.. image:: load_step_typical.png

.. image:: short_typical.png

The plots are written by ``make plots`` from the benches named in their titles, on the extracted
core.

Trim procedure
--------------

Each part is trimmed once on the tester at 27 C, vin 3.3 V, vref 0.90 V and a load of 4.5 mA, the
load whose output lies in the middle of the 0 and 20 mA outputs (bench load_reg prints it). The
routine ``tester/trim_routine.sv`` is a SystemVerilog tester program, not synthesised:

1. Apply code 8, wait 100 us, read the output. Apply code 24, wait 100 us, read it again.
2. 1/VOUT falls linearly with the code, so interpolate 1/VOUT between the two readings to the
   code that gives 1.200 V, and round it to the nearest code, held to 0 to 31.
3. Apply that code, wait 100 us, read the output, and pass the part if it lies within 0.25% of
   1.200 V. A part that does not is listed as a miss, with the reason (beyond the reach, no
   output in the voltmeter's range, a higher code that does not raise the output, or a verify
   error).

The tester reads the output with a successive-approximation voltmeter: a 16-bit DAC of 0 to 2.0 V
and a comparator, whose code the routine steps from the MSB down, 1 us a step (30.5 uV a step).

.. list-table::
   :header-rows: 1

   * - Run
     - Source
     - Result
   * - ``trim_tx``, once at typical
     - extracted leaves, routine in Icarus through d_cosim, trim pins driven through XSPICE
       bridges and 1 kOhm, voltmeter of bridges
     - code 16 chosen; the routine's verify error -0.070%; over 0 to 20 mA and 3.0 to 3.6 V
       the output lies within 0.305% (worst at 3.0 V and 20 mA)
   * - ``trim_model``, 1,000 parts
     - real-number model, typical parameter set, parts drawn with seed 1 from the spreads table
     - no miss; codes 15 to 17 used; verify error mean -0.013%, sigma 0.113%, worst -0.202%
   * - ``trim``, 10 mismatch samples a corner
     - extracted leaves; the same procedure as a Python search, each transient started from
       the regulating operating point
     - worst 0.57%, 0.60% and 0.56% over 0 to 20 mA, 3.0 to 3.6 V and -40 to 105 C

.. image:: trim_histogram.png

The part spreads that ``trim_model`` draws from are kept in ``model/spreads.csv``, written by
``make spreads`` from 30 fixed-seed mismatch samples of bench spread at the typical corner
(codes 8 and 24 at the tester condition, extracted core): offset mean -0.091% and sigma 0.136%,
step mean 3.0057e-3 and sigma 1.78e-5 a code.

The routine has its own self-checking bench around the model, ``make tester-check``, with parts
on and near half codes at both ends of the reach and beyond it. It fails whenever the chosen code
is not the nearest one (within two voltmeter steps) or a part out of reach is not listed as a
miss.

Real-number model
-----------------

``model/jerboa_ldo.sv`` is the view for chip-level runs. Its pins are the macro's, with vin, vref
and vout as real values and en and trim4..trim0 as logic, and one more input, ``iout``, the load
current in amperes that the chip draws from vout. Time is in ns and the state moves in steps of
``DT_NS`` (10 ns). An unknown level on en or a trim pin makes vout NaN.

The body reads as its equations:

- divider law: VOUT = vref (1 + OFFSET) / beta(code) + LINE (vin - VIN_SET), with beta(code) =
  249/332 - STEP (code - 16), linear in the code, so 1/VOUT is linear in the code as on silicon;
- load line: the settled output lies -(R_LOAD + R_SLOPE (v - 1.2 V)) (I - I_TRIM) - (S_LOG +
  S_HEAD exp((1.2 V - v) / V_HEAD)) ln((I + I_KNEE) / (I_TRIM + I_KNEE)) above the divider law,
  with I the load (held between 0 and ILIM) and v the divider law's output. The log is the pass
  device leaving strong inversion as its current falls toward the bleeder's, and its slope
  grows as a low output leaves the first stage less headroom;
- loop: the error between that set point and the output, amplified by T0 through the
  first-stage pole F_FIRST and the gate pole F_GATE, sets the pass gate, held between vss and
  vin;
- pass device: linearised at the trim point, i = I_TRIM + v_target / RDIV + G_PASS (VGS -
  VGS_PASS) + G_OUT (v_target - vout), clamped to 0 to ILIM (the current limit), with VGS
  between zero and vin - vout;
- output: COUT dvout/dt = i - iout - vout / RDIV, so (G_OUT + 1/RDIV) / COUT is the output pole
  and the gate's swing is scaled so that the loop gain is T0. The loop alone droops by
  1 / ((1 + T0) (G_OUT + 1/RDIV)) per ampere, and the set point v_target gives that back, so
  the settled output follows the load line.

Compile it with ``iverilog -g2012 -I model/typical model/jerboa_ldo.sv ...``: the include path
picks the parameter set. ``model/typical/jerboa_params.svh`` is the typical set, written by
``make model-typical`` (command bench model at the typical corner). A bench that draws parts sets
``offset`` and ``step`` of the instance before it starts the routine on each part. ``make model-check`` runs the
model's own self-checking bench, which starts from reset with every input driven, fails on any
unknown output, and checks a code step, load steps to 14.5, 20 and 0 mA, no load at code 0, the
limit and en low against the model's equations.

The command bench model characterises the parameters on the extracted leaves at the corner being
judged. One transient holds all 32 codes at the trim load, as the trim search does, and the
model is held to it (model_match row, at most 2 mV). One DC sweep (run line) then walks the
transistors through every code at no load and at 20 mA, code 16 at both loads at 3.0 and 3.6 V,
code 16 along 0.1 to 20 mA, and codes 0, 4, 8 and 31 at the trim load. The load-line law is
fitted to codes 0, 4, 8, 16 and 31 of that sweep. The model, held at each point in Icarus, is
compared with the transistors at every code at no load and at 20 mA and at code 16 at 3.0 and
3.6 V, 68 points at typical and 66 where the corner's own supply is 3.0 or 3.6 V
(model_load_line row, at most 2 mV):

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Run of bench model
   * - OFFSET
     - -0.071%
     - -0.091%
     - -0.048%
     - char: codes 8 and 24 at 4.5 mA
   * - STEP (a code)
     - 3.0058e-3
     - 3.0067e-3
     - 3.0039e-3
     - char: codes 8 and 24 at 4.5 mA
   * - LINE
     - 0.337 mV/V
     - 0.265 mV/V
     - 0.443 mV/V
     - char: code 16 at 3.0 and 3.6 V
   * - T0
     - 52.9 dB
     - 54.7 dB
     - 50.8 dB
     - loop/small_signal: 4.5 mA, 0.47 uF
   * - G_OUT (output pole)
     - 9.17 mS (3.11 kHz)
     - 10.4 mS (3.52 kHz)
     - 7.86 mS (2.67 kHz)
     - loop/small_signal
   * - F_FIRST
     - 3.75 MHz
     - 3.75 MHz
     - 3.76 MHz
     - loop/small_signal, excess phase
   * - F_GATE
     - 118 MHz
     - 50 MHz
     - 10.6 GHz
     - loop/small_signal, excess phase
   * - VGS_PASS
     - 1.012 V
     - 1.108 V
     - 0.915 V
     - char: code 16 at 4.5 mA
   * - G_PASS
     - 64.4 mS
     - 68.7 mS
     - 58.1 mS
     - char: pass VGS at 4.5 and 20 mA
   * - ILIM
     - 43.6 mA
     - 37.7 mA
     - 51.6 mA
     - char: short of 0.1 Ohm
   * - R_LOAD
     - 119.3 mOhm
     - 89.7 mOhm
     - 182.5 mOhm
     - line: codes 0, 4, 8, 16 and 31
   * - R_SLOPE
     - 164 mOhm/V
     - 45 mOhm/V
     - 365 mOhm/V
     - line: codes 0, 4, 8, 16 and 31
   * - S_LOG
     - 0.466 mV
     - 0.323 mV
     - 0.639 mV
     - line: codes 0, 4, 8, 16 and 31
   * - S_HEAD
     - 0.0136 mV
     - 0.0050 mV
     - 0.0946 mV
     - line: codes 0, 4, 8, 16 and 31
   * - V_HEAD
     - 20.4 mV
     - 25.7 mV
     - 28.8 mV
     - line: codes 0, 4, 8, 16 and 31
   * - I_KNEE
     - 70.4 uA
     - 38.0 uA
     - 91.2 uA
     - line: code 16 from 0 to 20 mA
   * - model.max_error_mv
     - 0.132 mV (code 0)
     - 0.031 mV (code 0)
     - 0.073 mV (code 0)
     - codes: all 32 codes at 4.5 mA, against the model in Icarus
   * - model.law_fit_mv
     - 0.156 mV
     - 0.063 mV
     - 0.194 mV
     - line: the law against the points it was fitted to
   * - model.load_line_error_mv
     - 0.165 mV (code 0, 3.3 V, 0 mA)
     - 0.047 mV (code 16, 3.6 V, 20 mA)
     - 0.346 mV (code 16, 3.0 V, 20 mA)
     - line: every code at 0 and 20 mA and code 16 at 3.0 and 3.6 V, against the model in Icarus

The two higher poles fit the loop's phase between a tenth of the unity crossing and twice it to
within 0.072 degrees rms. F_GATE lies far above that band, so it is loosely set and has no effect
on the model's DC figures. From 4.5 mA to no load the transistors' output rises 2.6 mV at code 16
and 4.4 mV at code 0 at typical, and 3.7 and 7.8 mV at fast_hot (bench model, extracted leaves:
the code sweep at 4.5 mA against run line at no load), and the law follows both. The law takes
the load from ``iout`` at once, so after a load step the model settles toward the new point at
the loop's own speed. The loop keeps its small-signal parameters from the trim load at every
load, and its transient response away from 4.5 mA has not been compared with the transistors'.
The model draws only the divider's current from vout, not the current of the first stage, which the
transistors run from vout, so with no load a falling output settles more slowly in the model. RDIV (83 kOhm) is the divider's design value and COUT
(0.47 uF) the application's; neither is characterised. The model does not model dropout below
3.0 V beyond holding the gate at vin, noise, temperature within a corner or the start-up
sequence of the bias.

Device stress
-------------

At 3.6 V, 95 of the 177 MOS devices see more than the kit's 3.3 V rating between some pair of
terminals, at most 3.68 V (``make stress``, fast_hot, schematic with the first-cut current-limit
pair of 60 fingers; it was not run again on the drawn core). Every device whose gate can
swing to vin has L of at least 0.6 um (NMOS) or 0.5 um (PMOS). No lv device sees more than
0.9 V. The device stress table lists each device.

Layout
------

The macro is 366.9 um wide and 222.1 um high (``make layout`` writes
``build/gds/jerboa_ldo.gds``, and ``layout/jerboa_ldo.lef`` is its LEF abstract, written from the
GDS by ``make lef``). The core sits along the bottom edge, the divider above its left end and the
pass group above its right end. Every pin is drawn on metal at the cell's edge:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Box (um)
   * - vin
     - TopMetal1
     - top
     - 300.51 to 306.51 by 203.11 to 222.11
   * - vout
     - TopMetal1
     - top
     - 361.91 to 366.91 by 203.11 to 222.11
   * - vss
     - TopMetal1
     - top
     - 150.20 to 160.20 by 210.11 to 222.11
   * - vref
     - Metal4
     - left
     - 0 to 2 by 120.02 to 120.62
   * - en
     - Metal4
     - left
     - 0 to 2 by 108.02 to 108.62
   * - trim4..trim0
     - Metal4
     - left
     - 0 to 2, centred at y = 159.67, 157.17, 154.67, 152.17 and 149.67

The abstract blocks Metal1 to Metal5 over the whole cell except at the Metal4 pins, and TopMetal1
except at the three supply pins, so you can route TopMetal2 over the macro. Connect vin and vout
with at least 4 um of TopMetal1 each, because both carry the 60 mA short current. The feedback
divider is taken at the vout pin, so the drop along the output strap inside the macro is inside
the loop; the drop in your own vout wiring is not.

.. image:: macro_layout.png

The core has the bias group with the 25-unit PMOS array and the resistor row, the amplifier with
its common-centroid input pair, and the 3 by 3 current-limit array beside its 3 pF capacitor.
The pass group holds the 700 um follower as 35 fingers of 20 um, each gate fed from both ends,
inside a substrate tie ring, with the ten rsil strips of R_S and the bleeder. The divider holds
the 332 rppd units in seven rows of 43 and a tap row of 31, with a dummy at every row end, so
that the part from vout to the taps and the part from the taps to vss share one centroid
(82.30, 41.95 um in the divider), and the five-level tree beside the taps. The string's bottom
returns to the vss pin on its own wire.

Every strap that carries the short current is sized for 60 mA at the kit's DC current density
(technology LEF); the table is printed by ``layout/jerboa_pass.py``. Plates drawn on Metal2 to
Metal5 in parallel are listed as Metal2-5.

.. list-table::
   :header-rows: 1

   * - Strap
     - Layer
     - Width or cuts
     - Current (mA)
     - Capacity (mA)
   * - vin landing
     - TopMetal1
     - 6.00 um
     - 60.0
     - 90.0
   * - vin feed
     - TopMetal1
     - 5.00 um
     - 60.0
     - 75.0
   * - feed onto a head
     - TopVia1
     - 22 cuts
     - 6.0
     - 30.8
   * - head stack, each via level
     - Via1
     - 48 cuts
     - 6.0
     - 19.2
   * - head pad
     - Metal1
     - 9.96 um
     - 6.0
     - 9.96
   * - head plates
     - Metal2-5
     - 9.96 um
     - 6.0
     - 79.7
   * - sense collector
     - TopMetal1
     - 4.50 um
     - 60.0
     - 67.5
   * - sense plates beside the follower
     - Metal2-5
     - 4.50 um
     - 30.0
     - 36.0
   * - east head stack with the west share
     - Via2
     - 48 cuts
     - 12.0
     - 19.2
   * - east head onto the collector
     - TopVia1
     - 22 cuts
     - 6.0
     - 30.8
   * - finger strip between cuts
     - Metal1
     - 0.30 um
     - 0.07
     - 0.30
   * - finger strap
     - Metal2-5
     - 0.55 um
     - 3.43
     - 4.40
   * - finger strap, each via level
     - Via1
     - 48 cuts
     - 3.43
     - 19.2
   * - source header plates
     - Metal2-5
     - 4.50 um
     - 3.43
     - 36.0
   * - source header, each via level
     - Via2
     - 210 cuts
     - 60.0
     - 84.0
   * - source header onto TopMetal1
     - TopVia1
     - 68 cuts
     - 60.0
     - 95.2
   * - source plate
     - TopMetal1
     - 4.50 um
     - 60.0
     - 67.5
   * - vout riser and landing
     - TopMetal1
     - 5.00 um
     - 60.0
     - 75.0

The current limit compares the drop across R_S (1.83 Ohm) with its PTAT reference, so any metal
that the load current shares with the limit's taps moves the limit. Its vin unit and its eight
sense units reach the strip heads on wires of their own, and the vin pin lands on the vin-side
heads. Extraction here gives capacitance only, so ``make kelvin`` measures this resistance on the
finished GDS with KLayout's resistance extractor and the kit's sheet and via resistances: the vin
tap shares 0.012 mOhm and the sense tap 0.004 mOhm with the load current, which moves the limit by
less than 0.001% (limit of the check 5 mOhm). The check treats the ten heads as one node, so it
does not see unequal currents in the ten strips. Both taps sit on the strip nearest the vin
landing; a hand estimate of the feed and collector drops puts that strip about 1 mV above the
average of the 110 mV across R_S at 60 mA, which trips the limit about 1% early, on the safe side.
This estimate was not simulated.

``signoff run signoff/jerboa_ldo.toml`` finds no DRC item in the macro, matches it in LVS against
``circuit/jerboa_ldo.spice``, checks the LEF and simulates the short on the whole extracted macro.
``make rules`` measures N+ active at most 12.0 um from a substrate tie (LU.b, 20 um allowed) and
at least 0.32 um beside every Metal1 line wider than 0.3 um and 0.28 um beside every Metal2 to
Metal5 line wider than 0.39 um (0.22 and 0.24 um required) on the whole macro. Antenna and
density rules are not run.

The core alone is 367 um by 129 um and signs off in ``signoff/jerboa_core.toml``.

.. image:: core_layout.png

Both layout pictures are written by ``make picture``.
