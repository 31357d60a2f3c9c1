* jerboa-rail bias

.subckt jerboa_bias vin vss en pbias nbias tbias enb

* set the current by VGS over R
* XM1's VGS of about 0.9 V across the string sets 9.8 uA at typical.
* XM1 is an hv NMOS like the pass device, so the gate drive follows its threshold.
XM1 regulate nbias vss vss sg13_hv_nmos w=2u l=1u
XM2 pbias regulate nbias vss sg13_hv_nmos w=2u l=1u
* The PMOS units are the pull-up units of the amplifier, so every copy is one to one.
* L = 2 um for matching and output resistance, at 0.2 V of overdrive.
XMP1 pbias pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP2 regulate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4

* build the reference resistor
* 25 units of about 3.7 kOhm, the unit of R_L too, so that I_P times R_L follows a VGS.
XR1 nbias rref1 vss rppd w=1u l=14u
XR2 rref1 rref2 vss rppd w=1u l=14u
XR3 rref2 rref3 vss rppd w=1u l=14u
XR4 rref3 rref4 vss rppd w=1u l=14u
XR5 rref4 rref5 vss rppd w=1u l=14u
XR6 rref5 rref6 vss rppd w=1u l=14u
XR7 rref6 rref7 vss rppd w=1u l=14u
XR8 rref7 rref8 vss rppd w=1u l=14u
XR9 rref8 rref9 vss rppd w=1u l=14u
XR10 rref9 rref10 vss rppd w=1u l=14u
XR11 rref10 rref11 vss rppd w=1u l=14u
XR12 rref11 rref12 vss rppd w=1u l=14u
XR13 rref12 rref13 vss rppd w=1u l=14u
XR14 rref13 rref14 vss rppd w=1u l=14u
XR15 rref14 rref15 vss rppd w=1u l=14u
XR16 rref15 rref16 vss rppd w=1u l=14u
XR17 rref16 rref17 vss rppd w=1u l=14u
XR18 rref17 rref18 vss rppd w=1u l=14u
XR19 rref18 rref19 vss rppd w=1u l=14u
XR20 rref19 rref20 vss rppd w=1u l=14u
XR21 rref20 rref21 vss rppd w=1u l=14u
XR22 rref21 rref22 vss rppd w=1u l=14u
XR23 rref22 rref23 vss rppd w=1u l=14u
XR24 rref23 rref24 vss rppd w=1u l=14u
XR25 rref24 vss vss rppd w=1u l=14u

* copy to the lv tail diode
* XMT is one tail unit, so each of the three tail units carries the 10 uA again.
XMP3 tbias pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMT tbias tbias vss vss sg13_lv_nmos w=4u l=2u

* decouple pbias to vin
* 0.38 pF holds the pull-up's VSG through supply steps.
XC1 pbias vin cap_cmim w=16u l=16u

* start the reference
* The leaker is five 10 um gates in series because the pcell limits L to 10 um.
* A stack of ten leaves nodes that carry only picoamperes at low vin, and ngspice
* then fails to converge when the reference ignites.
XMS1 leak1 disable vin vin sg13_hv_pmos w=0.3u l=10u
XMS2 leak2 disable leak1 vin sg13_hv_pmos w=0.3u l=10u
XMS3 leak3 disable leak2 vin sg13_hv_pmos w=0.3u l=10u
XMS4 leak4 disable leak3 vin sg13_hv_pmos w=0.3u l=10u
XMS5 start disable leak4 vin sg13_hv_pmos w=0.3u l=10u
* XMS11 copies the reference, so once it runs it sinks the 0.6 uA leaker and start falls.
* XMS12 is 10 um long to inject only a few microamperes into pbias while start is high.
XMS11 start nbias vss vss sg13_hv_nmos w=2u l=1u
XMS12 pbias start vss vss sg13_hv_nmos w=1u l=10u
XMS13 start disable vss vss sg13_hv_nmos w=1u l=0.6u

* buffer the enable pin
* Gates see the pin's full swing, so L is at least 0.5 um (PMOS) and 0.6 um (NMOS).
* The last stage is twice as wide because enb drives the pass-gate clamp.
XME1 disable en vin vin sg13_hv_pmos w=2u l=0.5u
XME2 disable en vss vss sg13_hv_nmos w=1u l=0.6u
XME3 enable disable vin vin sg13_hv_pmos w=2u l=0.5u
XME4 enable disable vss vss sg13_hv_nmos w=1u l=0.6u
XME5 enb enable vin vin sg13_hv_pmos w=4u l=0.5u
XME6 enb enable vss vss sg13_hv_nmos w=2u l=0.6u

* clamp the outputs when disabled
* Minimum widths, since each clamp only holds a node at a rail.
* XMD3 holds regulate low, otherwise XM2 would conduct from the clamped pbias into nbias.
XMD1 pbias enable vin vin sg13_hv_pmos w=2u l=0.5u
XMD2 nbias disable vss vss sg13_hv_nmos w=1u l=0.6u
XMD3 regulate disable vss vss sg13_hv_nmos w=1u l=0.6u
XMD4 tbias disable vss vss sg13_hv_nmos w=1u l=0.6u

.ends jerboa_bias
