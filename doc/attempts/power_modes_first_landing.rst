Power modes, first landing withdrawn
====================================

The power-down with a defined wake-up and the ready output were built and then taken off main
before landing, because the trim search's operating points stopped converging and the CI run no
longer fits its time. The work stays in the history (commits f6c023c to 90d9ebe, also on branch
``power-modes``, the last one drafting the documents), and main is back to the tree of 7249d9d.

What was built
--------------

A leaf ``jerboa_power`` holds the enable buffer, a 20 um hv NMOS discharge, a vref floor detector
on a tap of the bias cell's resistor string (21/25 of its VGS), a soft start (a 2.4 pF ramp
charged at about 12.5 V/ms, and a PMOS pair that pulls the pass gate down while the output runs
ahead of the ramp), and a ready comparator with hysteresis that compares vref with taps of two
4-bit trees added to the trim divider. The leaf, the divider's trees and the core's new ports
were drawn, DRC and LVS clean, with the ready pin in the LEF. The model gained ready, the wake,
the discharge and the held output, characterised by the model bench.

Figures reached
---------------

On the schematic at the three corners (power bench, one deck a corner): inrush above the load
12.9 to 13.4 mA at 1 uF and 10 mA, overshoot below 0.002%, 1% wake in 105 to 111 us, ready 169 to
239 us after en, discharge to 50 mV in 0.60 to 0.73 ms, off current 1.4 to 42 nA, output held
below 0.12 mV without vref, ready at 99.99% of the final output with vref late or ramped. Ready
thresholds at codes 0, 16 and 31 (headroom bench, 2 samples at slow_cold): rising 94.9 to 95.6%,
falling 89.8 to 90.5%. On the extracted leaves at slow_cold (``make power-plot``) the same bench
read 12.9 mA, 106 us, 0.60 ms and 5.8 nA, and the quiescent current at typical was 270.5 uA. The
planted soft-start fault (restart gate ignoring vref) read 59 mA of inrush against 20.

Why it was withdrawn
--------------------

1. The trim search's verify deck starts each temperature from an operating point. With the power
   leaf, the point at -40 C no longer converged (gmin and source stepping failed) in 27 of 30
   samples of the CI run, so the accuracy row failed. On a copy, the point converged once the
   soft start's gate pull-down (XMA6) was disconnected, alone or with the tail switch held on.
   Clamping the pull-down's gate to vss once the soft start has ended, with or without its
   tail node clamped, did not converge.
2. Transients on the extracted leaves stopped with a time step too small far more often: at
   power-up, where ready or the soft start's end switches, and where a trim pin crosses its
   buffer's threshold. A repeat with short steps around each stop carried the runs that were
   tried through, but the first clean-clone CI run was stopped after 73 minutes with the gate-drive
   samples, most loop runs and the power bench not yet started (start-up runs took 9 to 13
   minutes a corner, trim samples over 10 minutes each).
3. The two ready trees' tap wiring added about 2,000 coupling capacitors to the extracted divider.
   vss shields brought the count back near the old divider's, and the remaining cost was
   measured as mostly device evaluation and the extracted core.

Next steps
----------

Find why the soft start's pull-down upsets the operating point at -40 C (a soft start that acts
on the amplifier's reference side instead of the gate may avoid it), price each bench on the
extracted leaves alone before the full run, and land the power modes again only with a CI run
on a clean clone inside 25 minutes.
