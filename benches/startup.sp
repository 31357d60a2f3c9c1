* jerboa-rail start-up cases at no load
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* ramp of 10 us
Xref_fast vref_fast 0 reference
Xsupply_fast vin_fast 0 supply ramp=10u level={vdd}
Ren_fast vin_fast en_fast 1k
Xtrim_fast vin_fast 0 fast4 fast3 fast2 fast1 fast0 trim_pins code=16
Xcap_fast vout_fast 0 output_cap cout=0.47u
Xfast vin_fast vout_fast 0 vref_fast en_fast fast4 fast3 fast2 fast1 fast0 jerboa_ldo

* ramp of 1 ms
Xref_slow vref_slow 0 reference
Xsupply_slow vin_slow 0 supply ramp=1m level={vdd}
Ren_slow vin_slow en_slow 1k
Xtrim_slow vin_slow 0 slow4 slow3 slow2 slow1 slow0 trim_pins code=16
Xcap_slow vout_slow 0 output_cap cout=0.47u
Xslow vin_slow vout_slow 0 vref_slow en_slow slow4 slow3 slow2 slow1 slow0 jerboa_ldo

* enable raised at 300 us with the supply present
Xref_enable vref_enable 0 reference
Xsupply_enable vin_enable 0 supply ramp=10u level={vdd}
Venable enable_source 0 pwl(0 0 300u 0 301u {vdd})
Ren_enable enable_source en_enable 1k
Xtrim_enable vin_enable 0 enable4 enable3 enable2 enable1 enable0 trim_pins code=16
Xcap_enable vout_enable 0 output_cap cout=0.47u
Xenable vin_enable vout_enable 0 vref_enable en_enable enable4 enable3 enable2 enable1 enable0 jerboa_ldo

* reference arriving at 600 us, printed only
Xref_late vref_late 0 reference delay=600u
Xsupply_late vin_late 0 supply ramp=10u level={vdd}
Ren_late vin_late en_late 1k
Xtrim_late vin_late 0 late4 late3 late2 late1 late0 trim_pins code=16
Xcap_late vout_late 0 output_cap cout=0.47u
Xlate vin_late vout_late 0 vref_late en_late late4 late3 late2 late1 late0 jerboa_ldo

.save v(vout_fast) v(vout_slow) v(vout_enable) v(vout_late)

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

* report overshoot and the late reference
let overshoot_fast_pct = 100 * (peak_fast - end_fast) / 1.2
let overshoot_slow_pct = 100 * (peak_slow - end_slow) / 1.2
let overshoot_enable_pct = 100 * (peak_enable - end_enable) / 1.2
echo "overshoot_fast_pct = $&overshoot_fast_pct"
echo "overshoot_slow_pct = $&overshoot_slow_pct"
echo "overshoot_enable_pct = $&overshoot_enable_pct"
meas tran vref_late_park_v avg v(vout_late) from=550u to=600u
meas tran vref_late_end avg v(vout_late) from=1250u to=1300u
let vref_late_error_pct = 100 * (vref_late_end - 1.2) / 1.2
echo "vref_late_error_pct = $&vref_late_error_pct"
.endc
.end
