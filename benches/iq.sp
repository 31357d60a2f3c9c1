* jerboa-rail quiescent current
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference

* enabled part at no load
Vmeter vin vin_on dc 0
Ren vin en_on 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Xdut vin_on vout 0 vref en_on trim4 trim3 trim2 trim1 trim0 jerboa_ldo

* disabled part
Vmeter_off vin vin_off dc 0
Ren_off en_off 0 1k
Xtrim_off vin 0 trim4_off trim3_off trim2_off trim1_off trim0_off trim_pins code=16
Xcap_off vout_off 0 output_cap cout=0.47u
Xdut_off vin_off vout_off 0 vref en_off trim4_off trim3_off trim2_off trim1_off trim0_off jerboa_ldo

.save v(vout) i(vmeter) i(vmeter_off)

.control
set num_threads=1
tran 1u 500u uic

* average the supply currents once settled
meas tran iq avg i(vmeter) from=400u to=500u
meas tran iq_off avg i(vmeter_off) from=400u to=500u
meas tran vout_settled avg v(vout) from=400u to=500u
let iq_ua = 1e6 * iq
let iq_off_ua = 1e6 * iq_off
echo "iq_ua = $&iq_ua"
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
