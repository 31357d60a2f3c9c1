* jerboa-rail gate drive at 20 mA and 3.0 V
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* supply ramped to the corner's level, then lowered to 3.0 V
Vsupply source 0 pwl(0 0 100u {vdd} 200u {vdd} 210u 3.0)
Rsupply source vin 0.1
Csupply vin 0 100n
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 250u 0 260u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

* replica of the 16 second-stage units
* Extraction renumbers the core's devices, so the stage current is read from the nets
* tdiode and gate, whose names survive (the extracted core calls tdiode xea_tdiode, so
* this bench runs on the drawn core only). After each transient the replica is biased at
* their settled voltages and solved in an operating point, where the supply is at its
* time-zero value of 0 V. The replica carries no mismatch.
Vreplica_gate replica_gate 0 dc 0
Vreplica_drain replica_drain 0 dc 0
Xreplica replica_drain replica_gate 0 0 sg13_hv_nmos w=2u l=0.5u m=16 mm_ok=0

.save v(vout) v(vin) v(xdut.gate) v(xdut.xcore.xea_tdiode) i(vreplica_drain)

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
