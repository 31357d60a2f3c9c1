* jerboa-rail pass device gate need at 20 mA
.include ../circuit/jerboa_pass.spice
.include fixture.spice

Xsupply vin 0 supply level={vdd}

* drive the gate through R_L, the order of the second stage's output resistance
Vdrive drive 0 dc 2.0
Rdrive drive gate 7.4k

* Hold the output through 1 Ohm from 1.180 V, so vout reads exactly 1.200 V where
* the pass device delivers 20 mA.
Vhold hold 0 dc 1.18
Rhold vout hold 1

Xpass vin sense gate vout 0 jerboa_pass

.save v(vin) v(gate) v(vout) i(Vhold)

.control
set num_threads=1
echo "pass: sweeping the gate"
dc Vdrive 1.5 3.3 1m

* read the gate and the rail where 20 mA leaves vout
meas dc gate_v find v(gate) when i(Vhold)=20m
meas dc vin_v find v(vin) when i(Vhold)=20m
meas dc vout_v find v(vout) when i(Vhold)=20m
let gate_room_v = vin_v - gate_v
echo "gate_room_v = $&gate_room_v"
.endc
.end
