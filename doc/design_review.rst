Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. They worked cases by hand from the kit's model cards and ran no simulation. The table
below keeps each finding with the run of this project that now covers it. A second set of cases
(R2-1 and R2-2) was found later by reading the plan and the specification, again without
simulation, and was checked here with the runs named in the last column.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Trimmed at 10 mA and read at 0 mA, the load regulation between no load and the trim
       load takes most of the 12 mV accuracy budget.
     - blocks accuracy
     - Trim at 0.5 mA, near the middle of the output between 0 and 20 mA. The output-side draw
       (bleeder, divider, first stage, transconductor) is about 115 uA at typical, so the pass device
       conducts at no load.
     - ``trim`` (accuracy row, reads 0 mA and 20 mA after trim). ``function`` prints the pass
       VGS at 0, 0.5, 10 and 20 mA. ``load_reg`` prints the trim-load offset from the middle.
   * - DR-2
     - A 1200 um pass device puts the gate pole below three times crossover.
     - risks phase margin
     - Pass device 700 um by 0.45 um (1.2 pF at typical). First-stage pole above 20 MHz
       through a small transconductor input (failure note F-3).
     - ``loop`` (phase_margin row, 8 load and capacitor cases at every corner).
   * - DR-3
     - The 10 Hz loop gain reads about 20 dB above the mid-band gain that sets crossover and
       load regulation.
     - risks load regulation
     - The loop bench prints both. The mid-band gain is budgeted at each load.
     - ``loop`` prints ``gain_db`` and ``gm_mid_db``. ``load_reg`` (load_regulation row).
   * - DR-4
     - With equal string units the output is hyperbolic in the code, so a straight line in
       VOUT misses by up to 0.4 of a step.
     - blocks model match
     - The trim search interpolates 1/VOUT, which is linear in the code.
     - ``trim`` and its unit test (every offset in the reach, against the exact code). The model
       and the tester routine are not built yet.
   * - DR-5
     - The first stage balances at VOUT minus the mirror's VSG while the second stage needs its
       own input level, and the gap drifts over temperature.
     - risks accuracy
     - The second stage input is an lv PMOS transconductor matched to the mirror, so the first
       stage sits at balance at every temperature. A 36 dB first stage is not reachable with
       the kit's lv NMOS (failure note F-2).
     - ``trim`` (accuracy row at -40 and 105 C). The row needs the extracted core.
   * - DR-6
     - The current limit used n = 1, which puts fast_hot with bcs rsil at 58 to 62 mA.
     - risks short current
     - R_S of about 1.83 Ohm chosen after a DC sweep of the pair gave n of 1.47 to 1.55. Unit
       at an inversion coefficient of 0.04 or less, each PMOS in its own n-well.
     - ``short`` (short_current row at every corner). ``benches/blocks/ilim_pair.sp`` prints n.
   * - DR-7
     - With the reference late the output parks near the second stage's threshold, not at zero.
     - minor
     - State table corrected.
     - ``startup`` prints ``vref_late_park_v`` (0.91 V at typical), not judged.
   * - DR-8
     - Vin-level pins put up to 3.6 V on hv gates rated 3.3 V.
     - reliability risk
     - L of at least 0.6 um (NMOS) or 0.5 um (PMOS) where a gate swings to vin.
     - ``make stress`` writes the device stress table. Devices above rating are listed in the
       failure notes and the datasheet.
   * - DR-9
     - The en-low input current is larger at fast_hot than the pin table said.
     - minor
     - Pin table gives the current per corner.
     - ``iq`` prints ``iq_off_ua`` at every corner.
   * - DR-10
     - The headroom line allowed more VGS than (I_P - 20 uA) times R_L gives.
     - minor
     - Headroom is bound by (I_P - 20 uA) times R_L. R_L and the reference resistor are the
       same rppd unit.
     - ``headroom`` (gate_drive row, see R2-1).
   * - R2-1
     - The gate-drive budget was held at slow_cold only, but the pass device needs its largest
       VGS at 105 C, so a part with low I_P could drop out at 20 mA and 105 C with every other
       row met.
     - risks function at hot
     - The project's own gate_drive row holds the second-stage current at 20 mA and 3.0 V to
       at least 20 uA, at the corner's temperature and at 105 C, for all three processes and
       ten mismatch samples. At the nominal sample it reads 30 uA at the slow process and
       105 C, the lowest case.
     - ``headroom`` (gate_drive row).
   * - R2-2
     - The plan let the drawing script report the distances it drew instead of measuring LU.b
       and the wide-line spacings on the finished layout, and listed that as pending with no
       work to clear it.
     - blocks a release
     - The core layout must come with a short klayout.db script of its own that reads the
       finished GDS, measures both rules on all shapes and fails on a violation.
     - ``make rules`` runs ``layout/rules.py`` on the drawn core in every ``make test``, and
       ``tests/test_rules.py`` checks it on drawn cases.

One reviewer claim was checked and not taken: the untrimmed_3sigma row runs its 30 samples at the
typical corner only, because the row has samples and no corners.

Review of the first cut
-----------------------

The first cut, with every binding row met on the schematic, was reviewed again by a reviewer who
had only the specification, the plan and the netlists and ran no simulation. The findings were
checked against the files of that cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR2-1
     - The gate_drive row summed the currents of the 16 second-stage devices by their names inside
       the core. The extracted core renumbers its devices, so the row would lose its figure once
       the core is drawn.
     - blocks the layout
     - The bench reads the settled voltages of the nets ``xea_tdiode`` and ``gate``, which keep
       their names after extraction, and solves a mismatch-free replica of the 16 units at those
       voltages. A copy of the bench that also summed the device currents was run once on the
       schematic at slow_cold with 10 samples. The replica read -4.3% to +3.4% from the sum, and
       25.6 uA against 25.8 uA in the worst sample.
     - ``headroom`` (gate_drive row, extracted core).
   * - DR2-2
     - The 0.5 mA trim load sat 1.5 mV above the middle of the 0 and 20 mA outputs at typical and
       2.4 mV at fast_hot, which spent accuracy margin on the 20 mA side.
     - risks accuracy
     - The tester condition is now 4.5 mA, in the trim search and the untrimmed bench alike (F-23).
     - ``load_reg`` prints ``midpoint_load_ma`` and ``trim_load_offset_mv`` at every corner.
       ``trim`` (accuracy row) and ``untrimmed``.
   * - DR2-3
     - No binding row sees a slip in the tester routine, because codes 14 to 18 all pass the 1%
       row for the nominal part.
     - risks the production trim
     - A self-checking bench of the routine around the model, with parts on and near half codes
       at both ends of the reach and beyond it, that fails whenever the chosen code is not the
       nearest one or a part out of reach is not listed as a miss. The routine's own verify
       error is printed as a figure on transistors.
     - ``make tester-check`` in every ``make test``; the logic fault
       ``tests/faults/routine_rounds_down.patch`` as a [[fault]] command on it; ``trim_tx``
       prints ``verify_error_pct`` (-0.065% at typical) beside the trim_transistors row.
   * - DR2-4
     - The 1,000-part model run cannot read spreads measured by other benches, and measuring them
       inside the run costs far more CPU time than planned.
     - breaks the CPU plan
     - A committed table of part spreads with its generator and the run it came from.
     - ``model/spreads.csv``, written by ``make spreads`` from 30 mismatch samples of bench
       spread at typical (one run of 61 s wall and 410 CPU-seconds, not part of CI).
       ``trim_model`` reads it and costs about 300 CPU-seconds a CI run, in four Icarus
       processes (79 s wall).

Review of the extracted-core design
-----------------------------------

With the specification built on the extracted core, the plan for drawing the pass group and the
divider, for the power-down with a defined wake-up and for the dynamic-load enhancer was
reviewed by reading the specification, the plan, the netlists and the measured figures, without
simulation. R3-5 came from reading the loop bench's output at the same review. R3-1 and R3-2
belong to later work and are not built; both stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The enhancer as first planned draws almost nothing at full load, so the full-load margin
       at 0.22 uF stays at 30.9 degrees, and only 32 uA of the 300 uA quiescent budget remain at
       typical.
     - blocks the enhancer
     - The enhancer waits for a pull-up that follows the load and frees quiescent current. The
       loop's targets stay at 0.47 to 1 uF.
     - Not built (``transient_enhancer`` in ``signoff/pending``).
   * - R3-2
     - With vref absent or late and en high, the output parks near 0.8 V, fb sits above a vref
       of zero, and a ready output that compares fb with vref would read good.
     - serious for the power modes
     - ready must need the output in its window, vref above a floor from the VGS/R bias and the
       soft start ended, and the soft start must act again when vref arrives.
     - Not built (``power_down_wakeup`` in ``signoff/pending``).
   * - R3-3
     - A vin feed of 50 squares of TopMetal1 inside the sense path adds about 0.65 Ohm at -40 C
       to the 1.83 Ohm of R_S and takes the slow_cold limit from 37.7 to about 28 mA, while LVS
       sees one vin net and extraction gives capacitance only.
     - risks short_current
     - The limit's taps reach the strip heads on wires of their own and the vin pin lands on
       the vin-side heads. ``layout/kelvin.py`` measures the metal resistance shared by the
       load current and each tap on the finished macro and fails above 5 mOhm.
     - ``make kelvin`` in every ``make test`` (0.012 mOhm at the vin tap, 0.004 mOhm at the
       sense tap). The layout fault ``tests/faults/vin_tap_on_feed.patch`` reads 130 mOhm and
       fails it. ``signoff/jerboa_ldo.toml`` simulates the short on the whole extracted macro
       (37.7 mA at slow_cold).
   * - R3-4
     - The additions push CI past 30 minutes: about 3,600 CPU-seconds of new runs, before the
       extracted pass device and divider slow every run.
     - breaks the CI budget
     - Each addition has its CPU line in the README. The start-up fault is caught by the core
       bench, which raises en with the supply present (about 14 s a corner), instead of the
       start-up bench (161 s a corner). With all three leaves extracted the first CI run took
       2,800 s, most of it in power-ups repeated after a time step too small; the benches that
       judge settled outputs now start from a checked operating point, the loop bench takes
       its sign near DC from its own sweeps, and the configurations run side by side (failure
       note F-32).
     - The CI time on a clean clone, recorded in the README: 1,323 s with the whole macro
       extracted, against the aim of 25 minutes.
   * - R3-5
     - The loop opened at fb reads a DC gain of 57.8 dB at -180 degrees at fast_hot and 20 mA
       (a right-half-plane pole near 2 kHz), and 94 dB against 38 dB mid-band at typical, so a
       path from the output to the gate outside fb has a return ratio near one.
     - risks phase_margin in mismatch
     - ``make loop-trace`` splits the first stage's supply and R_L's output end from the output
       on the schematic. At 20 mA the supply path returns -0.23 to -0.27 and R_L -0.74 to
       -0.79, so the local loop left when fb is opened reaches -0.97 to -1.06, while all three
       paths together return 44 to 88. The datasheet's Stability section explains it. Tying
       R_L to vss removed the sign change but took the margin to 35 degrees at slow_cold
       (failure note F-31), so the closed-loop proof stands.
     - ``doc/loop_trace.txt`` (``make loop-trace``). The loop bench prints ``gain_sign``. The
       row phase_margin_mismatch (20 mA, 0.47 uF, 10 samples at each corner, all three leaves
       extracted) reads at least 59.7, 50.6 and 69.6 degrees at typical, slow_cold and
       fast_hot.

Found after sign-off
--------------------

The finding below came from comparing the model with the transistors away from the trim load.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - At code 0 and no load the model sat 3.2 mV (typical) and 6.1 mV (fast_hot) from the
       transistors.
     - fails the model's 2 mV
     - A load-line law in the set point (F-36).
     - model_load_line row.
