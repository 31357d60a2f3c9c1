* jerboa-rail core driving its next stage
.include ../circuit/jerboa_core.spice
.include ../circuit/jerboa_pass.spice
.include ../circuit/jerboa_divider.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
* enable raised at 150 us with the supply present, the start that needs the start-up leg
Venable enable_source 0 pwl(0 0 150u 0 151u {vdd})
Ren enable_source en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 400u 0 410u 20m)
Xload vout 0 load_set electronic_load

* core with the pass device and the divider as its load
Xcore vin vout 0 vref fb gate sense en jerboa_core
Xpass vin sense gate vout 0 jerboa_pass
Xdivider vout 0 fb vin trim4 trim3 trim2 trim1 trim0 jerboa_divider

.save v(vout) v(vin) v(gate)

.control
set num_threads=1
tran 1u 700u uic

* read no load and full load
meas tran vout_0 avg v(vout) from=350u to=400u
meas tran vout_20 avg v(vout) from=650u to=700u
let room = v(vin) - v(gate)
meas tran gate_room_v avg room from=650u to=700u
let error = abs(vout_0 - 1.2)
if abs(vout_20 - 1.2) > error
  let error = abs(vout_20 - 1.2)
end
let error_pct = 100 * error / 1.2
echo "error_pct = $&error_pct"
.endc
.end
