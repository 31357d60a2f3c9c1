* jerboa-rail power modes

.subckt jerboa_power vin vss vout vref en gate pbias nbias floor tap_rise tap_fall ready

* buffer the enable pin
XME1 off en vin vin sg13_hv_pmos w=2u l=0.5u
XME2 off en vss vss sg13_hv_nmos w=1u l=0.6u
XME3 on off vin vin sg13_hv_pmos w=2u l=0.5u
XME4 on off vss vss sg13_hv_nmos w=1u l=0.6u

* discharge the output while disabled
* 20 um at 3.0 V of gate drive is about 100 Ohm, so 1 uF falls below 50 mV in 0.6 to 0.75 ms.
XMD1 vout off vss vss sg13_hv_nmos w=10u l=0.6u ng=2

* detect vref above its floor
* The floor is 21/25 of the bias cell's VGS, 0.70 to 0.80 V, from its resistor string.
* XMF1 takes a twenty-fourth of the bias unit, 0.4 uA, since the floor needs no speed.
XMF1 floor_tail pbias vin vin sg13_hv_pmos w=2u l=4u
XMF2 floor_mirror vref floor_tail floor_tail sg13_hv_pmos w=4u l=2u
XMF3 above floor floor_tail floor_tail sg13_hv_pmos w=4u l=2u
XMF4 floor_mirror floor_mirror vss vss sg13_hv_nmos w=2u l=4u
XMF5 above floor_mirror vss vss sg13_hv_nmos w=2u l=4u
* XMF6 is twice the mirror, so it beats XMF7 once vref clears the floor.
XMF6 vref_low above vss vss sg13_hv_nmos w=4u l=4u
XMF7 vref_low pbias vin vin sg13_hv_pmos w=2u l=4u
XMF8 vref_ok vref_low vin vin sg13_hv_pmos w=2u l=0.5u
XMF9 vref_ok vref_low vss vss sg13_hv_nmos w=1u l=0.6u

* hold the ramp at zero unless enabled with vref present
XMR1 restart on vin vin sg13_hv_pmos w=2u l=0.5u
XMR2 restart vref_ok vin vin sg13_hv_pmos w=2u l=0.5u
XMR3 restart on stack vss sg13_hv_nmos w=1u l=0.6u
XMR4 stack vref_ok vss vss sg13_hv_nmos w=1u l=0.6u

* charge the soft-start ramp
* XMS1 is a 1/400 copy of the bias unit into 2.4 pF, about 12 V/ms, so a 1 uF output
* charges at about 12 mA.
XMS1 ramp pbias vin vin sg13_hv_pmos w=0.3u l=10u
XMS3 ramp restart vss vss sg13_hv_nmos w=1u l=0.6u
XCS ramp vss cap_cmim w=40u l=40u

* end the soft start once the ramp nears vin
XMS6 ramp_low ramp vin vin sg13_hv_pmos w=2u l=1u
* XMS7 is a weak sink, so XMS6 trips once the ramp is within one threshold of vin.
XMS7 ramp_low nbias vss vss sg13_hv_nmos w=1u l=10u
XMS8 started ramp_low vin vin sg13_hv_pmos w=2u l=0.5u
XMS9 started ramp_low vss vss sg13_hv_nmos w=1u l=0.6u

* hold the output below the ramp
* Both inputs start at zero, so the pair is PMOS. Its well sits at vin, because with the
* well at the tail the diode had no headroom while the ramp was near zero. XMA6 is 320 times
* the diode, so half the tail makes it sink several times the 220 uA pull-up, and the gate
* stays low until the output trails the ramp by a few tens of millivolts.
XMA1 tail pbias vin vin sg13_hv_pmos w=12u l=2u
XMA2 tail_on started tail tail sg13_hv_pmos w=2u l=0.5u
XMA3 pull ramp tail_on vin sg13_hv_pmos w=10u l=1u
XMA4 vss vout tail_on vin sg13_hv_pmos w=10u l=1u
XMA5 pull pull vss vss sg13_hv_nmos w=0.5u l=4u
XMA6 gate pull vss vss sg13_hv_nmos w=20u l=1u ng=2

* compare the selected tap with vref
XMC1 comp_tail pbias vin vin sg13_hv_pmos w=6u l=2u
* The pair is 80 um2 a side, for an offset near 0.3% of vref in one sigma.
XMC2 mirror vref comp_tail comp_tail sg13_hv_pmos w=20u l=2u ng=2
XMC3 low_side tap comp_tail comp_tail sg13_hv_pmos w=20u l=2u ng=2
XMC4 mirror mirror vss vss sg13_hv_nmos w=4u l=4u
XMC5 low_side mirror vss vss sg13_hv_nmos w=4u l=4u
XMC6 window low_side vss vss sg13_hv_nmos w=8u l=4u
XMC7 window pbias vin vin sg13_hv_pmos w=6u l=2u
XMC8 window_n window vin vin sg13_hv_pmos w=2u l=0.5u
XMC9 window_n window vss vss sg13_hv_nmos w=1u l=0.6u

* clamp the comparators while disabled
* Their tails are off then, and a floating output would hold an inverter half on.
XMK1 above off vss vss sg13_hv_nmos w=1u l=0.6u
XMK2 vref_low on vin vin sg13_hv_pmos w=2u l=0.5u
XMK3 low_side off vss vss sg13_hv_nmos w=1u l=0.6u
XMK4 window off vss vss sg13_hv_nmos w=1u l=0.6u

* select the rising tap below the window and the falling tap inside it
XMT1 tap window_n tap_rise vss sg13_hv_nmos w=1u l=0.6u
XMT2 tap window tap_fall vss sg13_hv_nmos w=1u l=0.6u

* drive ready
XMY1 ready_n window vin vin sg13_hv_pmos w=2u l=0.5u
XMY2 ready_n started vin vin sg13_hv_pmos w=2u l=0.5u
XMY3 ready_n window and1 vss sg13_hv_nmos w=1u l=0.6u
XMY4 and1 started vss vss sg13_hv_nmos w=1u l=0.6u
XMY5 ready ready_n vin vin sg13_hv_pmos w=4u l=0.5u
XMY6 ready ready_n vss vss sg13_hv_nmos w=2u l=0.6u

.ends jerboa_power
