* jerboa-rail gate drive at 20 mA and 3.0 V
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* supply ramped to the corner's level, then lowered to 3.0 V
Vsupply source 0 pwl(0 0 100u {vdd} 200u {vdd} 210u 3.0)
Rsupply source vin 0.1
Csupply vin 0 100n
Xref vref 0 reference
Ren vin en 1k
* trim pins from vin, code 16, for codes 0 and 31 later
Etrim4 trim4 0 vin 0 1
Etrim3 trim3 0 vin 0 0
Etrim2 trim2 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim0 trim0 0 vin 0 0
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 250u 0 260u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 ready jerboa_ldo
Xready ready 0 ready_load

* source that forces the output for the ready thresholds, open until then
Vforce force 0 dc 1.2
Rforce force vout 1T

* replica of the 16 second-stage units
* Extraction renumbers the core's devices, so the stage current is read from the nets
* tdiode and gate, whose names survive (the extracted core calls tdiode xea_tdiode, so
* this bench runs on the drawn core only). After each transient the replica is biased at
* their settled voltages and solved in an operating point, where the supply is at its
* time-zero value of 0 V. The replica carries no mismatch.
Vreplica_gate replica_gate 0 dc 0
Vreplica_drain replica_drain 0 dc 0
Xreplica replica_drain replica_gate 0 0 sg13_hv_nmos w=2u l=0.5u m=16 mm_ok=0

.save v(vout) v(vin) v(xdut.gate) v(xdut.xcore.xea_tdiode) i(vreplica_drain) v(ready) i(vforce)

.control
set num_threads=1

* run at the corner's temperature
tran 1u 450u uic
meas tran diode_v avg v(xdut.xcore.xea_tdiode) from=400u to=450u
meas tran gate_v avg v(xdut.gate) from=400u to=450u
let room_v = v(vin) - v(xdut.gate)
meas tran room avg room_v from=400u to=450u
meas tran vout_low avg v(vout) from=400u to=450u
echo "pullup_room_v = $&room"
alter vreplica_gate dc = $&diode_v
alter vreplica_drain dc = $&gate_v
op
let cs_current_ua = -1e6 * i(vreplica_drain)
echo "cs_current_ua = $&cs_current_ua"

* ready thresholds at 3.0 V and 20 mA, at codes 0, 16 and 31
* The output is forced in 2 mV steps, up from below any falling threshold and down from
* above any rising one, so the comparator's state is known at each sweep's start. The
* regulated output is where the forcing current crosses zero.
alter vsupply dc = 3.0
alter vload dc = 20m
alter rforce resistance = 0.1
set rise_worst = 95
set fall_worst = 90
foreach code 0 16 31
  let bits = $code
  let gain4 = floor(bits / 16)
  let gain3 = floor(bits / 8) - 2 * floor(bits / 16)
  let gain2 = floor(bits / 4) - 2 * floor(bits / 8)
  let gain1 = floor(bits / 2) - 2 * floor(bits / 4)
  let gain0 = bits - 2 * floor(bits / 2)
  alter etrim4 gain = $&gain4
  alter etrim3 gain = $&gain3
  alter etrim2 gain = $&gain2
  alter etrim1 gain = $&gain1
  alter etrim0 gain = $&gain0
  let nominal = 0.9 * 332 / (265 - bits)
  let bound = 0.86 * nominal
  set sweep_low = "$&bound"
  let bound = 1.04 * nominal
  set sweep_high = "$&bound"
  let bound = 0.985 * nominal
  set sweep_top = "$&bound"

  * each sweep's results are read before the next sweep makes a new plot
  dc vforce $sweep_low $sweep_high 2m
  meas dc regulated when i(vforce)=0 cross=1
  meas dc rise_v when v(ready)=1.5 rise=1
  let rise_pct = 100 * rise_v / regulated
  set regulated_v = "$&regulated"
  set rise_pct = "$&rise_pct"
  dc vforce $sweep_top $sweep_low -2m
  meas dc fall_v when v(ready)=1.5 fall=1
  let fall_pct = 100 * fall_v / $regulated_v
  set fall_pct = "$&fall_pct"
  echo "code $code: regulated $regulated_v V, ready rises at $rise_pct %, falls at $fall_pct %"
  if abs($rise_pct - 95) > abs($rise_worst - 95)
    set rise_worst = "$rise_pct"
  end
  if abs($fall_pct - 90) > abs($fall_worst - 90)
    set fall_worst = "$fall_pct"
  end
end
echo "ready_rise_pct = $rise_worst"
echo "ready_fall_pct = $fall_worst"
alter rforce resistance = 1T
alter etrim4 gain = 1
alter etrim3 gain = 0
alter etrim2 gain = 0
alter etrim1 gain = 0
alter etrim0 gain = 0

* again at 105 C, in the operating point at 3.0 V and 20 mA
* The power-up above is the start in mismatch at the corner's temperature. This point must
* regulate, or the run fails; the supply and load go back to zero for the replica's point
* (failure note F-32).
option temp=105
alter vsupply dc = 3.0
alter vload dc = 20m
op
let vout_low_hot = v(vout)
echo "vout_low_hot = $&vout_low_hot"
if vout_low_hot < 1.1
  echo "headroom: the operating point at 105 C is not regulating"
  quit 1
end
if vout_low_hot > 1.3
  echo "headroom: the operating point at 105 C is not regulating"
  quit 1
end
let diode_hot = v(xdut.xcore.xea_tdiode)
let gate_hot = v(xdut.gate)
let room_hot = v(vin) - v(xdut.gate)
echo "pullup_room_v = $&room_hot"
alter vsupply dc = 0
alter vload dc = 0
alter vreplica_gate dc = $&diode_hot
alter vreplica_drain dc = $&gate_hot
op
let cs_current_ua = -1e6 * i(vreplica_drain)
echo "cs_current_ua = $&cs_current_ua"
.endc
.end
