* jerboa-rail line regulation
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* supply ramped to the corner's level, then stepped between 3.0 and 3.6 V
Vsupply source 0 pwl(0 0 100u {vdd} 250u {vdd} 260u 3.0 400u 3.0 410u 3.6 800u 3.6 810u 3.0)
Rsupply source vin 0.1
Csupply vin 0 100n
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 600u 0 610u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout)

.control
set num_threads=1
tran 1u 1000u uic

* no load at 3.0 and 3.6 V, then 20 mA at 3.6 and 3.0 V
meas tran low_0 avg v(vout) from=350u to=400u
meas tran high_0 avg v(vout) from=550u to=600u
meas tran high_20 avg v(vout) from=750u to=800u
meas tran low_20 avg v(vout) from=950u to=1000u
let line_0 = 1000 * abs(high_0 - low_0) / 0.6
let line_20 = 1000 * abs(high_20 - low_20) / 0.6
echo "mv_per_v = $&line_0"
echo "mv_per_v = $&line_20"
.endc
.end
