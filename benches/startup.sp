* jerboa-rail start-up cases at no load
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* ramp of 10 us
Xref_fast vref_fast 0 reference
Xsupply_fast vin_fast 0 supply ramp=10u level={vdd}
Ren_fast vin_fast en_fast 1k
Xtrim_fast vin_fast 0 fast4 fast3 fast2 fast1 fast0 trim_pins code=16
Xcap_fast vout_fast 0 output_cap cout=0.47u
Xfast vin_fast vout_fast 0 vref_fast en_fast fast4 fast3 fast2 fast1 fast0 ready_fast jerboa_ldo
Xready_fast ready_fast 0 ready_load

* ramp of 1 ms
Xref_slow vref_slow 0 reference
Xsupply_slow vin_slow 0 supply ramp=1m level={vdd}
Ren_slow vin_slow en_slow 1k
Xtrim_slow vin_slow 0 slow4 slow3 slow2 slow1 slow0 trim_pins code=16
Xcap_slow vout_slow 0 output_cap cout=0.47u
Xslow vin_slow vout_slow 0 vref_slow en_slow slow4 slow3 slow2 slow1 slow0 ready_slow jerboa_ldo
Xready_slow ready_slow 0 ready_load

* enable raised at 300 us with the supply present
Xref_enable vref_enable 0 reference
Xsupply_enable vin_enable 0 supply ramp=10u level={vdd}
Venable enable_source 0 pwl(0 0 300u 0 301u {vdd})
Ren_enable enable_source en_enable 1k
Xtrim_enable vin_enable 0 enable4 enable3 enable2 enable1 enable0 trim_pins code=16
Xcap_enable vout_enable 0 output_cap cout=0.47u
Xenable vin_enable vout_enable 0 vref_enable en_enable enable4 enable3 enable2 enable1 enable0 ready_enable jerboa_ldo
Xready_enable ready_enable 0 ready_load

Xsteps 0 early_steps

* The late reference is a case of the power bench, which starts it from its operating point.

.save v(vout_fast) v(vout_slow) v(vout_enable) v(ready_fast) v(ready_slow) v(ready_enable)
.save v(vin_fast)

.control
set num_threads=1
tran 1u 1300u uic

* read each case at its end
meas tran end_fast avg v(vout_fast) from=1250u to=1300u
meas tran end_slow avg v(vout_slow) from=1250u to=1300u
meas tran end_enable avg v(vout_enable) from=1250u to=1300u
meas tran peak_fast max v(vout_fast) from=0 to=1300u
meas tran peak_slow max v(vout_slow) from=0 to=1300u
meas tran peak_enable max v(vout_enable) from=300u to=1300u

* take the worst judged case
let error = abs(end_fast - 1.2)
if abs(end_slow - 1.2) > error
  let error = abs(end_slow - 1.2)
end
if abs(end_enable - 1.2) > error
  let error = abs(end_enable - 1.2)
end
let error_pct = 100 * error / 1.2
echo "error_pct = $&error_pct"

* report overshoot
let overshoot_fast_pct = 100 * (peak_fast - end_fast) / 1.2
let overshoot_slow_pct = 100 * (peak_slow - end_slow) / 1.2
let overshoot_enable_pct = 100 * (peak_enable - end_enable) / 1.2
echo "overshoot_fast_pct = $&overshoot_fast_pct"
echo "overshoot_slow_pct = $&overshoot_slow_pct"
echo "overshoot_enable_pct = $&overshoot_enable_pct"

* ready stays low through each ramp from zero until the output passes 90 percent of 1.2 V,
* and while en is low
meas tran pass_fast when v(vout_fast)=1.08 rise=1
meas tran pass_slow when v(vout_slow)=1.08 rise=1
meas tran early_fast max v(ready_fast) from=0 to=$&pass_fast
meas tran early_slow max v(ready_slow) from=0 to=$&pass_slow
meas tran early_enable max v(ready_enable) from=0 to=300u
let ready_early_v = early_fast
if early_slow > ready_early_v
  let ready_early_v = early_slow
end
if early_enable > ready_early_v
  let ready_early_v = early_enable
end
echo "ready_early_v = $&ready_early_v"

* and is high at the end, as a share of vin
meas tran high_fast avg v(ready_fast) from=1250u to=1300u
meas tran high_slow avg v(ready_slow) from=1250u to=1300u
meas tran high_enable avg v(ready_enable) from=1250u to=1300u
let top = v(vin_fast)[length(v(vin_fast)) - 1]
let ready_end_pct = 100 * high_fast / top
if 100 * high_slow / top < ready_end_pct
  let ready_end_pct = 100 * high_slow / top
end
if 100 * high_enable / top < ready_end_pct
  let ready_end_pct = 100 * high_enable / top
end
echo "ready_end_pct = $&ready_end_pct"
.endc
.end
