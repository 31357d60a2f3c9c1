Design failure notes
====================

Each note gives what failed, why, and what was changed. Figures come from the schematic at the
typical corner unless a note says otherwise.

Error amplifier
---------------

F-1. The first stage collapsed into triode with a wide mirror.
   Single lv PMOS fingers wider than about 16 um model a higher VSG than narrower ones (0.56 V at
   32 um against 0.50 V at 16 um for 15 uA), so the mirror took the pair's drain-source room.
   Every lv PMOS now uses fingers of at most 8 um.

F-2. A first stage of 36 dB is not reachable, and an hv input to the second stage offset it.
   The kit's lv NMOS has an intrinsic gain of only 25 to 40 at the pair's 0.3 V of VDS, even at
   L = 8 um, so the first stage reaches about 26 dB. An hv common-source input needs v1 near
   0.85 V while the mirror balances near 0.64 V, which left 16 mV of input offset and drifted
   with temperature. The second stage input is now an lv PMOS transconductor matched to the
   mirror, which drives an hv 1 to 16 mirror into the gate. The first stage then works at
   balance at every temperature, and the lower gain no longer sets the drift.

F-3. Phase margin of 41 degrees at slow_cold, 20 mA and 0.47 uF.
   The first transconductor was a full mirror unit (32 um by 1 um), whose 270 fF on v1 put the
   first-stage pole near 6 MHz. It is now 8 um by 1 um at a quarter of a mirror side's current,
   with the hv mirror ratio raised from 4 to 16 on 2 um by 0.5 um units. The margin is now 51
   degrees at slow_cold and 59 degrees at typical.

Bias
----

F-4. The start-up leaker drew up to 1.45 uA.
   A single 0.5 um by 50 um PMOS also exceeds the PCell's 10 um gate length. The leaker is a
   stack of 10 um gates.

F-5. Power-up failed to converge when the reference ignited.
   A stack of ten 10 um PMOS gates left nodes that carry only picoamperes at low vin, and ngspice
   stopped with a time step too small in 3 of 13 repeat runs of the benches. A stack of five converges in every
   run and draws 0.61 uA at typical and 0.99 uA at fast_cold_high.

Divider
-------

F-6. The fb pole sat at 6 MHz.
   Half the tree's switches are on at every level, so about 0.6 pF of switch capacitance hangs
   on the taps behind the string's Thevenin resistance. The switches now taper from 0.5 um at
   the first level to 2 um at the fb end, and the string is 83 kOhm instead of 150 kOhm. The
   pole is 23 to 27 MHz over the corners (block bench).

Current limit and pass device
-----------------------------

F-7. The limit pair was too strongly inverted at slow_cold.
   At 400 um the unit's inversion coefficient reached 0.06, mostly because UT is lower at -40 C.
   It is now 600 um.

F-8. DIBL at L = 0.5 um moved the pair's threshold.
   The unit current changed by 22% between 0.4 and 2.8 V of drain-source voltage, which is the
   difference between the two sides. L is now 1 um (4.7%).

F-9. Quiescent current of 299.95 uA at typical.
   A bleeder of four resistor units drew 82 uA. Five units draw 65 uA and still give at least
   50 uA at every corner, and the current is now 285.8 uA.

Benches
-------

F-10. The loop gain read 10 dB above unity near 100 MHz.
   A plain voltage injection at fb is wrong where the amplifier's input capacitance is not much
   smaller in admittance than the divider's source. The loop bench now uses a Tian probe with a
   voltage and a current run.

F-11. Every transient step took eight Newton iterations.
   The output capacitor's 1 nH branch current never settled to the 1 pA current tolerance under
   0.47 uF. A looser tolerance (1 nA) broke start-up at low vin instead. The 1 nH is now a
   gyrator, whose state is a node voltage.

F-12. The initial operating point of a transient put the output at -0.87 V.
   With every source at zero, an ideal current load pulled the dead output negative. Transients
   now start with uic from the true off state, and the load is an electronic load whose current
   folds back below 0.1 V.

F-13. Operating points of the small-signal benches landed in the dead state.
   Partial nodesets were not enough at slow_cold. The loop and supply-rejection benches now settle
   by a transient from power-up, set every node from its end state and check that the operating
   point's output matches the settled one within 1 mV.

F-14. A 10 us supply ramp with the reference absent stopped with a time step too small.
   The supply fixture had no decoupling, which a real rail always has. It now carries 100 nF
   behind its 0.1 Ohm.

F-15. The trim search failed to converge at -40 C in 2 of 30 mismatch samples.
   Its supply ramp was 20 us. It is now 100 us, as in the other benches, because only the start-up
   row fixes the ramp. A transient that ngspice aborts now fails the run.

Device stress
-------------

F-16. Devices see up to 3.68 V at the top of the supply range, above the kit's 3.3 V.
   ``make stress`` ran the power-up, start-up, short and line benches at fast_hot (3.6 V). In
   them 95 of the 177 MOS devices see more than 3.3 V between some pair of terminals. VGS above
   3.3 V occurs in the enable buffer and its clamps, the start-up leg, the pass-gate clamp and
   the divider's switches and trim buffers, and each of these has L of at least 0.6 um (NMOS) or
   0.5 um (PMOS). VDS above 3.3 V occurs where a device spans the rail: the pull-up sources, the
   reference, the current-limit pair and its sinks, and the pass device with the output shorted.
   No lv device sees more than 0.9 V. The device stress table lists every device.

F-17. Four of 30 trim runs stopped with a time step too small.
   In each the divider units' internal nodes, which carry only leakage, swung to absurd values
   during the Newton iterations (the resistor model warned of more than 1e10 V). With
   ``rshunt=1e12``, which ties each node to ground through 1 TOhm, another trim run and a load
   step failed instead, so the fault lay in the solver rather than in one node. Every run now
   also carries ``pivrel=0.1``, which makes the sparse solver pivot for accuracy, and 2 fF wire
   estimates sit on the start-up leaker's inner nodes. 28 stored runs of the transient benches
   and the trim search, every earlier failure among them, complete with these settings. The
   shunts' picoamperes move the divider's ratio by about 8 ppm in its block bench, which is
   10 uV at the output.

Core layout
-----------

F-18. The extracted core tripled the simulation time.
   Magic extracts every finger as its own device, so the current-limit pair's 60 fingers of
   10 um a unit became 540 devices, and one trim run took 135 s instead of 45 s. The pair units
   are now 24 fingers of 25 um (``w=600u l=1u ng=24``), which the short bench puts within
   0.03 mA of the 60-finger limit at the three corners (schematic). Each unit sits in a ring of
   n-well tie, because a 25 um finger with a tie at one end only would leave P+ more than 20 um
   from the tie (LU.a).

F-19. Power-ups of the extracted core stopped with a time step too small.
   Ten of thirty trim runs, two of twenty-four loop runs and the short and load-step benches
   at slow_cold stopped at 0.5 to 1 V of supply ("trouble with node vin"), while the reference
   ignites and the enable and trim buffers switch in subthreshold. In the runs examined, the
   stop followed a step of 0.5 to 1 us in which the start-up leaker's nodes (0.1 fF each, on
   shared diffusion), the trim buffers or pbias moved far from a run with 50 ns steps. Looser
   tolerances (``abstol=1e-10`` and ``vntol=1e-5``, kept), more Newton iterations, a larger
   gmin, other integration orders and methods, other pivot and shunt values, a 1 fF capacitor
   on every node and steps held to 0.5 us each cured some runs and broke others. Backward Euler
   cured all five runs tried at 5.5 times the CPU time. Every transient bench now runs through
   ``benches/tranbench.py`` or its own command, which repeats a run that stops with steps of at
   most 0.5 us and then shorter ones (F-30) and says so in its log. In a trim run all 33 outputs read the
   same to 10 uV with 1 us and 0.5 us steps.

F-20. The gate-drive row read zero on the extracted core.
   The bench first copied the hv mirror's nets into a replica with controlled sources. signoff
   renames no node on a netlist line, and ngspice made the schematic's node name into a new,
   unconnected node, so the replica read picoamperes and the measure did not fail. The bench now
   measures the settled voltages of ``xea_tdiode`` and the gate in the control block, where a
   wrong name fails the measure, and solves the replica at those voltages in an operating point.

F-21. The amplifier's v1 carries more capacitance than the schematic estimated.
   Extraction gives about 6.3 fF on v1 against the 5 fF estimate, most of it from the device
   strips and gates, because the transconductor already sits at the end of the mirror row.
   The phase-margin row is judged on the extracted core with this load.

F-22. The current-limit wells failed NW.e1.
   Inside thick gate oxide the kit needs 0.62 um of n-well beyond an n-well tie, not the 0.31 um
   that suffices for thin oxide. The pair units' wells now carry the wider margin.

Trim
----

F-23. The 0.5 mA trim load sat 1.5 to 2.4 mV above the middle of the output.
   Most of the load regulation lies between no load and a few milliamperes, so a part trimmed at
   0.5 mA lands high in the middle of its range. ``load_reg`` now steps through 3.5 to 5.5 mA and
   prints the load whose output is the middle of 0 and 20 mA: 4.60 mA at typical, 4.17 mA at
   slow_cold and 4.99 mA at fast_hot (extracted core). The trim search and the untrimmed bench
   now load the output with 4.5 mA, which sits 0.02 mV, -0.06 mV and 0.17 mV from the middle
   there. The worst error after trim fell from 0.73% to 0.56%.

Model and tester routine
------------------------

F-24. The first model parameters carried only 10 uV of resolution.
   The model bench first printed each settled voltage with ``echo $&name``, which writes six
   significant digits, so the line term read 0.333 mV/V from a difference of 200 uV and the
   offset moved in steps of 10 uV. The bench now prints each measure with ``print`` and
   ``numdgt=12``; ngspice's measure itself keeps seven digits, so voltages now carry 1 uV. The
   trim search keeps its 10 uV points, a fiftieth of the smallest trim step.

F-25. The model bench's loop fit needed a second, finer grid.
   Two poles fitted on a grid of 40 points a decade landed up to 11% from the true poles of a
   test loop with poles 2 to 1 apart. The fit now refines its best grid point on a grid of 800
   points a decade, and the test loop's poles come back within 10%.

F-26. The first model could not carry 20 mA, and its current limit was never reached.
   It used the output conductance of the loop's output pole (9.6 mS at typical) also as the pass
   device's gain from gate to current, with the gate held below vin, so the regulated load
   ended near 15 mA at 3.3 V and a short drew 26.6 mA against a limit of 43.6 mA. The model's
   own bench failed three of its checks (20 mA load step, still moving at 20 mA, the fall under
   twice the limit). The pass device now has its own gain G_PASS, measured from the pass VGS at
   4.5 and 20 mA (65 mS at typical), and the gate's swing is scaled so that the loop gain and
   the output pole stay as measured. The model bench now also compares code 16 at 0 and 20 mA
   and at 3.0 and 3.6 V.

F-27. The routine's run on transistors drove the trim pins above vin.
   Its pin bridges gave a fixed 3.3 V, while the grid after the trim steps vin to 3.0 V, so the
   pins sat 0.3 V above the supply, outside their vin-level CMOS rating. The bridges now give
   0 or 1 V, scaled by vin in a behavioural source before the 1 kOhm. The figures did not move
   (code 16, 0.295%).

Macro layout
------------

F-28. The Kelvin check read the taps below zero and still passed.
   It formed the shared resistance from three two-point resistances, and the heads were joined
   into one node in two of them but not in the third, so the three solves saw different
   networks. On the first macro it read -182 mOhm at the vin tap and -284 mOhm at the sense
   tap, and a negative value is never above 5 mOhm. The check now grounds the joined heads,
   drives 1 A in at the load end and reads the tap's voltage, which is the shared resistance
   itself, and it fails a reading below -0.1 mOhm as a garbled network. The macro reads
   0.012 and 0.004 mOhm (``make kelvin``).

F-29. The Kelvin check took three and a half minutes.
   Triangles of at most 0.05 um2 over the pass group's 5,000 um2 of sense-net metal gave 2.8
   million resistors. Well-shaped triangles (quality bound 1.0) of at most 1 um2 read the
   known-answer cases within 1% of the fine mesh, because the linear elements carry a uniform
   strap's field exactly, and the check now takes about a minute.

Loop
----

F-30. A mismatch sample's power-up stopped with 0.5 and 0.2 us steps alike.
   In the loop bench at slow_cold, 20 mA, with the schematic pass device, sample 1 stopped with
   a time step too small at 21 us (vin about 0.64 V) on both retries. It finished with 0.3 us and
   with 0.1 us steps, so a stopped run is now repeated with 0.5, 0.3, 0.2 and 0.1 us. With the
   extracted leaves the nine retries of the three loop runs needed none past 0.5 us.

F-31. Tying R_L's lower end to vss removed the sign change and lost the margin.
   On a copy of the schematic, R_L as four units (14.8 kOhm) from the gate to vss brought the
   local loop to -0.005 to -0.505 and the DC loop gain to +41.5 to +48.3 dB at every corner,
   but the mid-band gain rose 4 to 6 dB, crossover moved up, and the phase margin at 20 mA and
   0.47 uF fell from 61.6, 53.9 and 70.3 degrees to 43.1, 35.1 and 54.5 (typical, slow_cold,
   fast_hot). R_L stays between the gate and the output, and the closed-loop proof stands with
   the mismatch row on the phase margin.

CI with every leaf extracted
----------------------------

F-32. Power-ups that stopped with a time step too small made CI take 2,800 s.
   The first CI run with all three leaves extracted spent 19,400 s of CPU in the main
   configuration's benches, 10,355 s of it in the trim search. A stopped run is repeated whole
   (F-19), and 15 of 30 probe transients, 34 of 90 verify transients and 12 of 30 untrimmed
   runs stopped at 1 us steps, between 12 and 18 us of the ramp; one of them stopped again at
   0.5 us and finished at 0.3 us, after 530 s. Replacing one leaf of a stopped deck by its
   schematic, or shortening the transient, let it finish, so the stop follows the step sequence
   more than any one net. The trim search and the untrimmed bench, which judge settled outputs,
   now start each transient from the operating point with every source at its first level, and
   each holds that point to the settled output (1 mV), which a dead or parked state cannot
   meet. In all 30 samples at the three corners the operating point equalled the first
   window's output to 10 uV and no transient stopped; the accuracy figures at typical did not
   change in the fourth digit. The settled search runs with steps of up to 5 us. The loop and
   supply-rejection benches now take the operating point that ngspice finds when the deck's
   window check passes, which it did in all 24 nominal runs tried, and settle from power-up
   only otherwise. Every ac analysis solves its own operating point, about 9.5 s on the three
   leaves against a fraction of a second for the sweep, so the loop bench now takes the sign
   near DC from the first point of its two sweeps, which start at 1 mHz, instead of two runs of
   its own; its figures read the sweeps from 1 Hz as before, and all 18 runs at fast_hot read
   the same margins, gains and signs. The gate-drive bench keeps its power-up at the corner's
   temperature, the start in mismatch, and reads 105 C in the operating point at 3.0 V and
   20 mA, which must regulate; its 10 samples at slow_cold read the same currents. The trim
   search's verify deck takes the probe's end state as a nodeset, which cut an operating point
   from 39 to 32 s in a run tried, and its 10 samples at slow_cold read the same errors. The
   second CI run, before these two changes, took 1,582 s with 11,400 s of CPU in the main
   configuration's benches; the third took 1,323 s with 9,300 s, every figure within 0.5 nA or
   10 uV of the second. Start-up from a supply ramped from zero stays proved by
   the start-up, function, core and gate-drive benches.

F-33. The tester routine on transistors found no routine in a clone with capitals in its path.
   ngspice lowercases the strings of a .model line, so d_cosim's sim_args named a folder that
   does not exist, and the routine printed nothing. The deck now names the compiled routine
   by its lowercase file name, which ngspice finds in the run folder where it runs, and the
   bench refuses a name with capitals.

F-34. The select-line fault stopped failing once the divider was drawn.
   The fault swapped trim3's buffer outputs in the schematic only, and the main configuration
   now simulates the extracted divider, so the function row passed with the fault planted. The
   patch now swaps them in the drawn divider as well, and the fault redraws the layout.

F-35. A fault build failed on a clean clone because another drawing deleted its file.
   The kit's PCell library writes each device module to a fixed name under the temporary folder
   as it loads and deletes it afterwards, so two drawings started at once by fault builds of
   configurations run side by side removed each other's file, and the core's tail-via fault
   reported a failed build instead of a catch. Each drawing in ``make layout`` now gets a
   temporary folder of its own.

F-36. The model sat up to 6 mV from the transistors at light load.
   The model's loop and pass device were linear around the trim load, so its output rose 1.1 mV
   from 4.5 mA to no load at typical, while the transistors' rose 2.6 mV at code 16 and 4.4 mV at
   code 0, as the pass device left strong inversion toward the bleeder's current, and more at
   the low codes, whose low output leaves the first stage less headroom. The bench judged only
   the 32 codes at the trim load. A new row, model_load_line, now holds the model to a DC walk of
   the transistors through every code at 0 and 20 mA; it read 3.20, 1.51 and 6.07 mV at typical,
   slow_cold and fast_hot against 2 mV. The model's set point now carries a load-line law fitted
   on the same walk, and the row reads 0.165, 0.047 and 0.346 mV. Operating points from scratch
   took about 7 s each and load steps of 5 mA fell back to gmin stepping, so the walk is one DC
   sweep with steps of at most 0.5 mA.
