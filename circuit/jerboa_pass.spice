* jerboa-rail pass device

.subckt jerboa_pass vin sense gate vout vss

* Sense the load current
* Each 10 um strip carries up to 6 mA, so its heads need a full contact row
* because rsil current is limited by its contacts (0.3 mA each).
XRS1 vin sense vss rsil w=10u l=24.9u
XRS2 vin sense vss rsil w=10u l=24.9u
XRS3 vin sense vss rsil w=10u l=24.9u
XRS4 vin sense vss rsil w=10u l=24.9u
XRS5 vin sense vss rsil w=10u l=24.9u
XRS6 vin sense vss rsil w=10u l=24.9u
XRS7 vin sense vss rsil w=10u l=24.9u
XRS8 vin sense vss rsil w=10u l=24.9u
XRS9 vin sense vss rsil w=10u l=24.9u
XRS10 vin sense vss rsil w=10u l=24.9u

* Drive the output
* 700 um needs about 1.25 V of VGS at 20 mA and puts only 1.2 pF on the gate, which keeps
* the gate pole above three times crossover. Fingers are 20 um, so extraction gives 35
* devices, and the gate is fed from both ends of every finger.
XMP sense gate vout vss sg13_hv_nmos w=700u l=0.45u ng=35

* Bleed the output
* Five resistor units draw 65 uA at typical and at least 50 uA at every corner.
XRB1 vout bleed1 vss rppd w=1u l=14u
XRB2 bleed1 bleed2 vss rppd w=1u l=14u
XRB3 bleed2 bleed3 vss rppd w=1u l=14u
XRB4 bleed3 bleed4 vss rppd w=1u l=14u
XRB5 bleed4 vss vss rppd w=1u l=14u

.ends jerboa_pass
