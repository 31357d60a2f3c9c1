jerboa-rail datasheet
=====================

jerboa-rail is a linear regulator hard macro for IHP SG13G2. It makes a trimmed 1.200 V supply
for analog cores from the 3.0 to 3.6 V I/O rail, at loads of 0 to 20 mA, with an external 0.47 to
1 uF ceramic capacitor. You supply the 0.90 V reference, the enable and a 5-bit trim code.

Every electrical figure in this datasheet simulates the extracted core (bias, error amplifier and
current-limit sense, drawn) with the schematic pass device and divider and their estimated wire
loads, at the corners typical (tt, 3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C) and
fast_hot (ff, bcs passives, 3.6 V, 105 C), unless it says otherwise. The run that made each
figure is named beside it. No figure comes from the real-number model, which is not built yet.

Operation
---------

The output stage is an sg13_hv NMOS source follower (700 um by 0.45 um). Its gate is pulled up
by 22 current sources of 10 uA (I_P) and held towards the output by R_L (7.4 kOhm), and an hv
common-source stage sinks the difference. The error amplifier's first stage runs from the output
itself, so with the output at zero the gate sits at I_P times R_L above the output and the
regulator starts without help. The bias is a VGS/R reference whose resistor is the same rppd unit
as R_L, so the gate drive follows the pass device's threshold.

The feedback divider is a string of 332 equal rppd units with a 32-tap switch tree. The output is

    VOUT = 1.200 V / (1 - 0.004 (code - 16))

in a part without mismatch, so one step is 4.24 mV at code 0 and 5.43 mV at code 31, and the
reach is -6.0% to +6.4%.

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

Electrical characteristics
--------------------------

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
     - 0.28%
     - 0.24%
     - 0.38%
     - bench function
   * - Error after trim
     - trimmed at 27 C, 3.3 V, 4.5 mA; read over 0 to 20 mA, 3.0 to 3.6 V, -40 to 105 C;
       worst of 10 mismatch samples
     - 0.53%
     - 0.56%
     - 0.51%
     - command bench trim
   * - Untrimmed error, mean and 3 sigma
     - code 16, 4.5 mA, 30 mismatch samples
     - -0.50% to 0.32%
     -
     -
     - bench untrimmed
   * - Load regulation
     - 0 to 20 mA
     - 5.1 mV
     - 3.8 mV
     - 7.7 mV
     - bench load_reg
   * - Line regulation
     - 3.0 to 3.6 V, worst of 0 and 20 mA
     - 0.503 mV/V
     - 0.372 mV/V
     - 0.757 mV/V
     - bench line_reg
   * - Undershoot
     - 0.2 to 20 mA in 1 us, 0.47 uF
     - 4.5 mV
     - 3.2 mV
     - 6.8 mV
     - bench load_step
   * - Phase margin, least
     - 0, 0.2, 2 and 20 mA with 0.47 and 1 uF
     - 60.6 deg
     - 52.2 deg
     - 70.1 deg
     - command bench loop
   * - DC loop gain, least
     - same cases
     - 43.3 dB
     - 46.7 dB
     - 35.8 dB
     - command bench loop
   * - Supply rejection
     - 100 kHz, 10 mA, 0.47 uF
     - 60.2 dB
     - 60.0 dB
     - 60.2 dB
     - command bench psrr
   * - Short-circuit current
     - output shorted through 0.1 Ohm
     - 43.6 mA
     - 37.7 mA
     - 51.4 mA
     - bench short
   * - Quiescent current
     - no load, enabled
     - 268 uA
     -
     -
     - bench iq
   * - Start-up error
     - 10 us and 1 ms ramps, en raised with vin present, no load
     - 0.15%
     - 0.08%
     - 0.26%
     - bench startup

With the reference absent the output parks at about 0.80 V (typical, bench startup, printed as
``vref_late_park_v``) and rises to 1.200 V when the reference arrives. The en-low supply current
is printed at each corner by bench iq as ``iq_off_ua``.

The line regulation misses the stretch goal of 0.5 mV/V at typical and fast_hot.

Trim
----

The tester measures the output at codes 8 and 24 at 27 C, 3.3 V and 4.5 mA, interpolates 1/VOUT
(which is linear in the code) to 1.200 V, and applies the nearest code. The trim search in
``benches/trim.py`` does this on the transistors for the accuracy row. The SystemVerilog tester
routine and the real-number model are not built yet.

Device stress
-------------

At 3.6 V, 95 of the 177 MOS devices see more than the kit's 3.3 V rating between some pair of
terminals, at most 3.68 V (``make stress``, fast_hot, schematic with the first-cut current-limit
pair of 60 fingers; it was not run again on the drawn core). Every device whose gate can
swing to vin has L of at least 0.6 um (NMOS) or 0.5 um (PMOS). No lv device sees more than
0.9 V. The device stress table lists each device.

Layout
------

The core is drawn by ``make layout`` (``layout/jerboa_core.py``), 367 um by 129 um. From the
left: the bias group with the 25-unit PMOS array and the resistor row, the amplifier with its
common-centroid input pair, and the 3 by 3 current-limit array beside its 3 pF capacitor. The
ports sit on Metal4 tracks along the top edge. The core has no DRC item and matches its
schematic in LVS (``signoff run signoff/jerboa_core.toml``). ``make rules`` measures N+ active
at most 8.2 um from a substrate tie (LU.b, 20 um allowed) and at least 0.32 um beside every
Metal1 line wider than 0.3 um (0.22 um required).

.. image:: core_layout.png

Plots
-----

.. image:: startup_typical.png

.. image:: loop_typical.png

.. image:: load_step_typical.png

.. image:: short_typical.png

The plots are written by ``make plots`` from the benches at the typical corner, on the extracted core. The layout picture is written by ``make picture``.
