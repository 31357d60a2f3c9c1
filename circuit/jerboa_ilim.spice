* jerboa-rail current limit

.subckt jerboa_ilim vin sense gate vss nbias

* Compare the unit at vin
* Every PMOS of the pair sits in its own n-well tied to its own source,
* so the threshold carries no body effect. 600 um keeps the unit at an inversion
* coefficient of 0.04 or less at 2.5 uA, and L = 1 um keeps DIBL between the sides small.
XMP1 trip pg vin vin sg13_hv_pmos w=600u l=1u ng=24

* Compare eight units at sense
XMP2 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP3 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP4 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP5 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP6 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP7 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP8 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24
XMP9 pg pg sense sense sg13_hv_pmos w=600u l=1u ng=24

* Sink the diode side
* Four units of the reference device's size in series, on the reference's gate voltage,
* copy about a quarter of its current, 2.3 uA at typical, into each side.
XMN1 pg nbias sink1a vss sg13_hv_nmos w=2u l=1u
XMN2 sink1a nbias sink1b vss sg13_hv_nmos w=2u l=1u
XMN3 sink1b nbias sink1c vss sg13_hv_nmos w=2u l=1u
XMN4 sink1c nbias vss vss sg13_hv_nmos w=2u l=1u

* Sink the unit side
XMN5 trip nbias sink2a vss sg13_hv_nmos w=2u l=1u
XMN6 sink2a nbias sink2b vss sg13_hv_nmos w=2u l=1u
XMN7 sink2b nbias sink2c vss sg13_hv_nmos w=2u l=1u
XMN8 sink2c nbias vss vss sg13_hv_nmos w=2u l=1u

* Pull the pass gate down
* Sized to overcome the 220 to 300 uA pull-up with the gate near the short's VGS.
XMN9 gate trip vss vss sg13_hv_nmos w=4u l=1u

* Set the dominant pole
* 3 pF at trip makes the limit loop settle without ringing in a short.
XC1 trip vss cap_cmim w=45u l=45u

.ends jerboa_ilim
