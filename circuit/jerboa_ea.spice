* jerboa-rail error amplifier
.subckt jerboa_ea vin vout vss vref fb gate pbias tbias enb

* input pair, fb on the output side
* lv NMOS at 15 uA a side in weak inversion, long for gain, two units a side for ABBA
XM1A d1 vref tail vss sg13_lv_nmos w=8u l=2u
XM1B d1 vref tail vss sg13_lv_nmos w=8u l=2u
XM2A v1 fb tail vss sg13_lv_nmos w=8u l=2u
XM2B v1 fb tail vss sg13_lv_nmos w=8u l=2u

* tail, three units of 10 uA
* Each unit is the bias block's tail diode, 4u/2u, so the copies are one to one.
XMT1 tail tbias vss vss sg13_lv_nmos w=4u l=2u
XMT2 tail tbias vss vss sg13_lv_nmos w=4u l=2u
XMT3 tail tbias vss vss sg13_lv_nmos w=4u l=2u

* mirror on vout
* wide so that VSG stays near 0.5 V and leaves the pair 0.15 V of VDS
* lv PMOS fingers stay at 8 um, because wider single fingers model a higher VSG
XM3A d1 d1 vout vout sg13_lv_pmos w=16u l=1u ng=2
XM3B d1 d1 vout vout sg13_lv_pmos w=16u l=1u ng=2
XM4A v1 d1 vout vout sg13_lv_pmos w=16u l=1u ng=2
XM4B v1 d1 vout vout sg13_lv_pmos w=16u l=1u ng=2

* transconductor matched to the mirror
* Its VSG is the mirror's at balance, so the second stage needs no offset from the first.
* It runs at half a mirror unit's current in half its width, and so loads v1 with only
* about 60 fF, which keeps the first-stage pole above 20 MHz.
XM5 tdiode v1 vout vout sg13_lv_pmos w=8u l=1u

* hv mirror 1 to 16 into the gate
* 2u/0.5u units in moderate inversion, so 16 of them sink up to 200 uA from the gate.
XM6 tdiode tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7A gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7B gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7C gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7D gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7E gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7F gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7G gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7H gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7I gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7J gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7K gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7L gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7M gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7N gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7O gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u
XM7P gate tdiode vss vss sg13_hv_nmos w=2u l=0.5u

* pull-up I_P, 22 units of 10 uA
* One to one with the bias PMOS. 22 units leave at least 20 uA in the second stage at 20 mA,
* 3.0 V and 105 C with mismatch, and keep the quiescent current under 300 uA.
XMP1 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP2 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP3 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP4 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP5 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP6 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP7 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP8 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP9 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP10 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP11 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP12 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP13 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP14 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP15 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP16 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP17 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP18 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP19 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP20 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP21 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4
XMP22 gate pbias vin vin sg13_hv_pmos w=24u l=2u ng=4

* R_L from gate to vout, two resistor units
* 7.4 kOhm. I_P can lift the gate 1.6 V above the output, against the pass device's 1.1 V
* of VGS at 20 mA at typical.
XRL1 gate rload vss rppd w=1u l=14u
XRL2 rload vout vss rppd w=1u l=14u

* gate clamp while disabled
XMOFF gate enb vss vss sg13_hv_nmos w=2u l=0.6u

.ends jerboa_ea
