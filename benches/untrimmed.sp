* jerboa-rail untrimmed output at the middle code
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 4.5m
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout)

.control
set num_threads=1
tran 1u 400u uic

* signed error at the trim load
meas tran vout_trim avg v(vout) from=350u to=400u
let error_pct = 100 * (vout_trim - 1.2) / 1.2
echo "error_pct = $&error_pct"
.endc
.end
