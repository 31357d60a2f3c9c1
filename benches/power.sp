* jerboa-rail power modes: wake, no reference, slow reference and off, one instance each
* Every instance starts from the operating point of its own state at time zero, so the deck
* needs no power-up and ends at 1.2 ms (design review R4-5). Each wake case drives 1 uF and
* 10 mA; the off case has 1 uF and no load.
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* en raised at 20 us with vin and vref present
Xsupply_wake rail_wake 0 supply_held level={vdd}
Vin_wake rail_wake vin_wake 0
Xref_wake vref_wake 0 reference_held
Venable_wake enable_wake 0 pwl(0 0 20u 0 21u {vdd})
Ren_wake enable_wake en_wake 1k
Xtrim_wake vin_wake 0 wake4 wake3 wake2 wake1 wake0 trim_pins code=16
Xcap_wake vout_wake 0 output_cap cout=1u
Vload_wake vout_wake load_wake 0
Vset_wake set_wake 0 10m
Xload_wake load_wake 0 set_wake electronic_load
Xwake vin_wake vout_wake 0 vref_wake en_wake wake4 wake3 wake2 wake1 wake0 ready_wake jerboa_ldo
Xready_wake ready_wake 0 ready_load

* en high with vref at 0 V until 600 us, when it arrives in 1 us
Xsupply_late rail_late 0 supply_held level={vdd}
Vin_late rail_late vin_late 0
Xref_late vref_late 0 reference delay=600u
Ren_late vin_late en_late 1k
Xtrim_late vin_late 0 late4 late3 late2 late1 late0 trim_pins code=16
Xcap_late vout_late 0 output_cap cout=1u
Vload_late vout_late load_late 0
Vset_late set_late 0 10m
Xload_late load_late 0 set_late electronic_load
Xlate vin_late vout_late 0 vref_late en_late late4 late3 late2 late1 late0 ready_late jerboa_ldo
Xready_late ready_late 0 ready_load

* en high with vref ramped from 0 V over 1 ms
Xsupply_slow rail_slow 0 supply_held level={vdd}
Vin_slow rail_slow vin_slow 0
Xref_slow vref_slow 0 reference delay=0 edge=1m
Ren_slow vin_slow en_slow 1k
Xtrim_slow vin_slow 0 slow4 slow3 slow2 slow1 slow0 trim_pins code=16
Xcap_slow vout_slow 0 output_cap cout=1u
Vload_slow vout_slow load_slow 0
Vset_slow set_slow 0 10m
Xload_slow load_slow 0 set_slow electronic_load
Xslow vin_slow vout_slow 0 vref_slow en_slow slow4 slow3 slow2 slow1 slow0 ready_slow jerboa_ldo
Xready_slow ready_slow 0 ready_load

* en low from time zero, the output set to 1.2 V by the operating point, no load
Xsupply_off rail_off 0 supply_held level={vdd}
Vin_off rail_off vin_off 0
Xref_off vref_off 0 reference_held
Ren_off 0 en_off 1k
Xtrim_off vin_off 0 off4 off3 off2 off1 off0 trim_pins code=16
Xcap_off vout_off 0 output_cap cout=1u
Xoff vin_off vout_off 0 vref_off en_off off4 off3 off2 off1 off0 ready_off jerboa_ldo
Xready_off ready_off 0 ready_load
.ic v(vout_off)=1.2

.save v(vout_wake) v(vout_late) v(vout_slow) v(vout_off)
.save v(ready_wake) v(ready_late) v(ready_slow) v(ready_off)
.save v(vin_wake) v(vin_late) v(vin_slow)
.save i(vin_wake) i(vin_late) i(vin_slow) i(vin_off) i(vload_wake) i(vload_late) i(vload_slow)

.control
set num_threads=1
tran 2u 1200u

* keep the en wake for the datasheet's plot
set wr_singlescale
wrdata wake.dat v(vout_wake) v(ready_wake) i(vin_wake) i(vload_wake)

* current drawn above the load, the quiescent current included
let above_wake = i(vin_wake) - i(vload_wake)
let above_late = i(vin_late) - i(vload_late)
let above_slow = i(vin_slow) - i(vload_slow)
meas tran inrush_wake max above_wake from=20u to=1200u
meas tran inrush_late max above_late from=0 to=1200u
meas tran inrush_slow max above_slow from=0 to=1200u
let inrush_ma = 1000 * inrush_wake
if inrush_late > inrush_wake
  let inrush_ma = 1000 * inrush_late
end
if 1000 * inrush_slow > inrush_ma
  let inrush_ma = 1000 * inrush_slow
end
echo "inrush_ma = $&inrush_ma"

* final values, overshoot and the time to within 1 percent
meas tran final_wake avg v(vout_wake) from=1150u to=1200u
meas tran final_late avg v(vout_late) from=1150u to=1200u
meas tran final_slow avg v(vout_slow) from=1150u to=1200u
meas tran peak_wake max v(vout_wake) from=20u to=1200u
meas tran peak_late max v(vout_late) from=600u to=1200u
meas tran peak_slow max v(vout_slow) from=0 to=1200u
let over_wake = 100 * (peak_wake - final_wake) / final_wake
let over_late = 100 * (peak_late - final_late) / final_late
let over_slow = 100 * (peak_slow - final_slow) / final_slow
let overshoot_pct = over_wake
if over_late > overshoot_pct
  let overshoot_pct = over_late
end
if over_slow > overshoot_pct
  let overshoot_pct = over_slow
end
echo "overshoot_pct = $&overshoot_pct"
let near_wake = 0.99 * final_wake
let near_late = 0.99 * final_late
meas tran reach_wake when v(vout_wake)=$&near_wake rise=1
meas tran reach_late when v(vout_late)=$&near_late rise=1
let wake_us = 1e6 * (reach_wake - 20u)
if 1e6 * (reach_late - 600u) > wake_us
  let wake_us = 1e6 * (reach_late - 600u)
end
echo "wake_us = $&wake_us"

* without vref the output stays near zero
meas tran held_v max v(vout_late) from=0 to=600u
echo "held_v = $&held_v"

* ready low while en is low or vref is absent
meas tran low_off max v(ready_off) from=0 to=1200u
meas tran low_wake max v(ready_wake) from=0 to=20u
meas tran low_late max v(ready_late) from=0 to=600u
let ready_low_v = low_off
if low_wake > ready_low_v
  let ready_low_v = low_wake
end
if low_late > ready_low_v
  let ready_low_v = low_late
end
echo "ready_low_v = $&ready_low_v"

* the output at ready's rise, as a share of its final value, and ready high at the end
let half_wake = v(vin_wake)[length(v(vin_wake)) - 1] / 2
let half_late = v(vin_late)[length(v(vin_late)) - 1] / 2
let half_slow = v(vin_slow)[length(v(vin_slow)) - 1] / 2
meas tran rise_wake when v(ready_wake)=$&half_wake rise=1
meas tran rise_late when v(ready_late)=$&half_late rise=1
meas tran rise_slow when v(ready_slow)=$&half_slow rise=1
meas tran at_wake find v(vout_wake) at=$&rise_wake
meas tran at_late find v(vout_late) at=$&rise_late
meas tran at_slow find v(vout_slow) at=$&rise_slow
let ready_vout_pct = 100 * at_wake / final_wake
if 100 * at_late / final_late < ready_vout_pct
  let ready_vout_pct = 100 * at_late / final_late
end
if 100 * at_slow / final_slow < ready_vout_pct
  let ready_vout_pct = 100 * at_slow / final_slow
end
echo "ready_vout_pct = $&ready_vout_pct"
let ready_after_us = 1e6 * (rise_wake - 20u)
echo "ready_after_us = $&ready_after_us"
meas tran end_wake avg v(ready_wake) from=1150u to=1200u
meas tran end_late avg v(ready_late) from=1150u to=1200u
meas tran end_slow avg v(ready_slow) from=1150u to=1200u
let ready_high_pct = 100 * end_wake / (2 * half_wake)
if 100 * end_late / (2 * half_late) < ready_high_pct
  let ready_high_pct = 100 * end_late / (2 * half_late)
end
if 100 * end_slow / (2 * half_slow) < ready_high_pct
  let ready_high_pct = 100 * end_slow / (2 * half_slow)
end
echo "ready_high_pct = $&ready_high_pct"

* off: discharge below 50 mV and the input current once discharged
meas tran discharge when v(vout_off)=50m fall=1
let discharge_ms = 1000 * discharge
echo "discharge_ms = $&discharge_ms"
meas tran drawn_off avg i(vin_off) from=1100u to=1200u
let off_current_ua = 1e6 * abs(drawn_off)
echo "off_current_ua = $&off_current_ua"
.endc
.end
