* jerboa-rail load regulation
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 400u 0 410u 0.5m 600u 0.5m 610u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout)

.control
set num_threads=1
tran 1u 800u uic

* read no load, the trim load and full load
meas tran vout_0 avg v(vout) from=350u to=400u
meas tran vout_trim avg v(vout) from=550u to=600u
meas tran vout_20 avg v(vout) from=750u to=800u
let delta_mv = 1000 * abs(vout_0 - vout_20)
let centre_mv = 1000 * (vout_trim - (vout_0 + vout_20) / 2)
echo "delta_mv = $&delta_mv"
echo "trim_load_offset_mv = $&centre_mv"
.endc
.end
