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
Xdut vin vout_pin 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

* short of 0.1 Ohm with 1 us edges
* The conductance ramps between 1 nS and 10 S, so the switch has real edges.
Vcontrol control 0 pwl(0 1n 300u 1n 301u 10 600u 10 601u 1n)
Bshort vout 0 i = v(vout) * v(control)

.save v(vout) i(vmeter)

.control
set num_threads=1
tran 0.5u 820u uic

* read the settled short and the recovery 200 us after its removal
let output_ma = 1000 * i(vmeter)
meas tran isc_low min output_ma from=500u to=600u
meas tran isc_high max output_ma from=500u to=600u
meas tran before avg v(vout) from=280u to=300u
meas tran after find v(vout) at=801u
meas tran peak_after max v(vout) from=601u to=820u
let recovery_pct = 100 * abs(after - before) / before
let peak_pct = 100 * (peak_after - before) / before
echo "isc_ma = $&isc_low"
echo "isc_ma = $&isc_high"
echo "recovery_pct = $&recovery_pct"
echo "recovery_peak_pct = $&peak_pct"
.endc
.end
