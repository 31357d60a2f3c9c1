* jerboa-rail output short and recovery
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 0.5m
Xload vout 0 load_set electronic_load
Vmeter vout_pin vout dc 0
Xdut vin vout_pin 0 vref en trim4 trim3 trim2 trim1 trim0 ready jerboa_ldo
Xready ready 0 ready_load

* short of 0.1 Ohm with 1 us edges
* The conductance ramps between 1 nS and 10 S, so the switch has real edges.
* It starts at 400 us, once ready has risen after the power-up.
Vcontrol control 0 pwl(0 1n 400u 1n 401u 10 600u 10 601u 1n)
Bshort vout 0 i = v(vout) * v(control)

.save v(vout) i(vmeter) v(ready) v(vin)

.control
set num_threads=1
tran 0.5u 820u uic

* read the settled short and the recovery 200 us after its removal
let output_ma = 1000 * i(vmeter)
meas tran isc_low min output_ma from=500u to=600u
meas tran isc_high max output_ma from=500u to=600u
meas tran before avg v(vout) from=380u to=400u
meas tran after find v(vout) at=801u
meas tran peak_after max v(vout) from=601u to=820u
let recovery_pct = 100 * abs(after - before) / before
let peak_pct = 100 * (peak_after - before) / before
echo "isc_ma = $&isc_low"
echo "isc_ma = $&isc_high"
echo "recovery_pct = $&recovery_pct"
echo "recovery_peak_pct = $&peak_pct"

* ready falls within 10 us of the short
let half = v(vin)[length(v(vin)) - 1] / 2
meas tran ready_high find v(ready) at=399u
meas tran ready_low_at when v(ready)=$&half fall=1 from=400u
let ready_fall_us = 1e6 * (ready_low_at - 400u)
echo "ready_before_short_v = $&ready_high"
echo "ready_fall_us = $&ready_fall_us"
.endc
.end
