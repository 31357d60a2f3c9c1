* jerboa-rail load step
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout={cout}
Vload load_set 0 pwl(0 0.2m 400u 0.2m 401u 20m 500u 20m 501u 0.2m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout)

.control
set num_threads=1
tran 0.5u 600u uic

* step up, then back down
meas tran before avg v(vout) from=380u to=400u
meas tran lowest min v(vout) from=400u to=500u
meas tran highest max v(vout) from=500u to=600u
meas tran settled avg v(vout) from=580u to=600u
let undershoot_mv = 1000 * (before - lowest)
let overshoot_mv = 1000 * (highest - settled)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
