* jerboa-rail bench fixture

* supply with its source resistance and rail decoupling
* An op analysis takes the dc value and a transient starts the ramp from zero.
.subckt supply rail vss ramp=100u level=3.3 acmag=0
V1 source vss dc {level} ac {acmag} pwl(0 0 {ramp} {level})
R1 source rail 0.1
C1 rail vss 100n
.ends supply

* supply held at its level from time zero, for a transient from the operating point
.subckt supply_held rail vss level=3.3
V1 source vss dc {level}
R1 source rail 0.1
C1 rail vss 100n
.ends supply_held

* reference through its 10 kOhm source
.subckt reference vref vss delay=1u edge=1u level=0.9
V1 source vss dc {level} pwl(0 0 {delay} 0 {delay+edge} {level})
R1 source vref 10k
.ends reference

* trim pins tied to the rail or vss through 1 kOhm
.subckt trim_pins rail vss trim4 trim3 trim2 trim1 trim0 code=16
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
RH4 rail trim4 {b4 > 0.5 ? 1k : 1T}
RL4 trim4 vss {b4 > 0.5 ? 1T : 1k}
RH3 rail trim3 {b3 > 0.5 ? 1k : 1T}
RL3 trim3 vss {b3 > 0.5 ? 1T : 1k}
RH2 rail trim2 {b2 > 0.5 ? 1k : 1T}
RL2 trim2 vss {b2 > 0.5 ? 1T : 1k}
RH1 rail trim1 {b1 > 0.5 ? 1k : 1T}
RL1 trim1 vss {b1 > 0.5 ? 1T : 1k}
RH0 rail trim0 {b0 > 0.5 ? 1k : 1T}
RL0 trim0 vss {b0 > 0.5 ? 1T : 1k}
.ends trim_pins

* output capacitor with 10 mOhm and 1 nH
* The 1 nH is a gyrator (L = C2/g^2). An inductor's branch current never settles
* to the 1 pA current tolerance under a 0.47 uF capacitor, which cost eight Newton
* iterations a step, and a looser tolerance broke start-up at low vin.
.subckt output_cap vout vss cout=0.47u
C1 vout esr {cout}
R1 esr esl 10m
G1 vss flux esl vss 1
C2 flux vss 1n
G2 esl vss flux vss 1
.ends output_cap

* electronic load drawing v(set) amperes
* The current folds back below 0.1 V, so a load never drags a dead output negative.
.subckt electronic_load vout vss set
B1 vout vss i = v(set) * tanh(v(vout, vss) / 50m)
.ends electronic_load

* reference held at its level from time zero, for a transient from the operating point
.subckt reference_held vref vss level=0.9
V1 source vss dc {level}
R1 source vref 10k
.ends reference_held
