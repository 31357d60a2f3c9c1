* jerboa-rail load regulation
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 400u 0 401u 3.5m 600u 3.5m 601u 4m 800u 4m 801u 4.5m 1000u 4.5m 1001u 5m 1200u 5m 1201u 5.5m 1400u 5.5m 1401u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout)

.control
set num_threads=1
tran 1u 1600u uic

* read no load, the loads around the midpoint and full load
meas tran vout_0 avg v(vout) from=350u to=400u
meas tran vout_35 avg v(vout) from=550u to=600u
meas tran vout_40 avg v(vout) from=750u to=800u
meas tran vout_trim avg v(vout) from=950u to=1000u
meas tran vout_50 avg v(vout) from=1150u to=1200u
meas tran vout_55 avg v(vout) from=1350u to=1400u
meas tran vout_20 avg v(vout) from=1550u to=1600u
let delta_mv = 1000 * abs(vout_0 - vout_20)
echo "delta_mv = $&delta_mv"

* offset of the 4.5 mA trim load from the middle of 0 and 20 mA
let middle = (vout_0 + vout_20) / 2
let centre_mv = 1000 * (vout_trim - middle)
echo "trim_load_offset_mv = $&centre_mv"

* load whose output is the middle, interpolated between the two loads around it
let loads = vector(5)
let outputs = vector(5)
let loads[0] = 3.5
let loads[1] = 4
let loads[2] = 4.5
let loads[3] = 5
let loads[4] = 5.5
let outputs[0] = vout_35
let outputs[1] = vout_40
let outputs[2] = vout_trim
let outputs[3] = vout_50
let outputs[4] = vout_55
let midpoint_ma = -1
let index = 0
while index < 4
  if outputs[index] >= middle
    if outputs[index + 1] < middle
      let midpoint_ma = loads[index] + 0.5 * (outputs[index] - middle) / (outputs[index] - outputs[index + 1])
    end
  end
  let index = index + 1
end
if midpoint_ma > 0
  echo "midpoint_load_ma = $&midpoint_ma"
else
  echo "load_reg: the midpoint load lies outside 3.5 to 5.5 mA"
end
.endc
.end
