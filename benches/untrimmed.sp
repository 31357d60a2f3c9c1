* jerboa-rail untrimmed output at the middle code
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* Every source holds its level from time zero, and the transient starts from the operating
* point: start-up is proved by the start-up and function benches, and here a power-up stopped
* with a time step too small in 12 of 30 samples (failure note F-32).
Xsupply vin 0 supply_held level={vdd}
Xref vref 0 reference_held
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 4.5m
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout)

.control
set num_threads=1
tran 1u 100u

* the operating point must be the regulating state and hold still
meas tran vout_op find v(vout) at=0
meas tran vout_trim avg v(vout) from=50u to=100u
let drift = abs(vout_trim - vout_op)
if drift > 1m
  echo "untrimmed: the operating point drifts from the settled output"
  quit 1
end
if vout_trim < 1.0
  echo "untrimmed: the operating point is not regulating"
  quit 1
end

* signed error at the trim load
let error_pct = 100 * (vout_trim - 1.2) / 1.2
echo "error_pct = $&error_pct"
.endc
.end
