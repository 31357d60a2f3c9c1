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

* ready pin into a chip's logic input and its wire
.subckt ready_load ready vss
C1 ready vss 1p
.ends ready_load

* time steps of at most 20 ns over the first 6 us of a power-up from zero
* Where vin passes 0.5 to 0.8 V while vref arrives, the trim trees' switches and the
* comparators' tails of an unpowered macro leave nodes on gate charge alone, and ngspice
* stops with a time step too small at steps of 0.1 us or more. The corners of this
* source's wave are breakpoints, which hold the steps short there; it drives nothing.
.subckt early_steps vss
V1 grid vss pwl(0n 0 20n 0 40n 0 60n 0 80n 0 100n 0 120n 0 140n 0 160n 0 180n 0 200n 0 220n 0 240n 0 260n 0 280n 0 300n 0 320n 0 340n 0 360n 0 380n 0 400n 0 420n 0 440n 0 460n 0 480n 0 500n 0 520n 0 540n 0 560n 0 580n 0 600n 0 620n 0 640n 0 660n 0 680n 0 700n 0 720n 0 740n 0 760n 0 780n 0 800n 0 820n 0 840n 0 860n 0 880n 0 900n 0 920n 0 940n 0 960n 0 980n 0 1000n 0 1020n 0 1040n 0 1060n 0 1080n 0 1100n 0 1120n 0 1140n 0 1160n 0 1180n 0 1200n 0 1220n 0 1240n 0 1260n 0 1280n 0 1300n 0 1320n 0 1340n 0 1360n 0 1380n 0 1400n 0 1420n 0 1440n 0 1460n 0 1480n 0 1500n 0 1520n 0 1540n 0 1560n 0 1580n 0 1600n 0 1620n 0 1640n 0 1660n 0 1680n 0 1700n 0 1720n 0 1740n 0 1760n 0 1780n 0 1800n 0 1820n 0 1840n 0 1860n 0 1880n 0 1900n 0 1920n 0 1940n 0 1960n 0 1980n 0 2000n 0 2020n 0 2040n 0 2060n 0 2080n 0 2100n 0 2120n 0 2140n 0 2160n 0 2180n 0 2200n 0 2220n 0 2240n 0 2260n 0 2280n 0 2300n 0 2320n 0 2340n 0 2360n 0 2380n 0 2400n 0 2420n 0 2440n 0 2460n 0 2480n 0 2500n 0 2520n 0 2540n 0 2560n 0 2580n 0 2600n 0 2620n 0 2640n 0 2660n 0 2680n 0 2700n 0 2720n 0 2740n 0 2760n 0 2780n 0 2800n 0 2820n 0 2840n 0 2860n 0 2880n 0 2900n 0 2920n 0 2940n 0 2960n 0 2980n 0 3000n 0 3020n 0 3040n 0 3060n 0 3080n 0 3100n 0 3120n 0 3140n 0 3160n 0 3180n 0 3200n 0 3220n 0 3240n 0 3260n 0 3280n 0 3300n 0 3320n 0 3340n 0 3360n 0 3380n 0 3400n 0 3420n 0 3440n 0 3460n 0 3480n 0 3500n 0 3520n 0 3540n 0 3560n 0 3580n 0 3600n 0 3620n 0 3640n 0 3660n 0 3680n 0 3700n 0 3720n 0 3740n 0 3760n 0 3780n 0 3800n 0 3820n 0 3840n 0 3860n 0 3880n 0 3900n 0 3920n 0 3940n 0 3960n 0 3980n 0 4000n 0 4020n 0 4040n 0 4060n 0 4080n 0 4100n 0 4120n 0 4140n 0 4160n 0 4180n 0 4200n 0 4220n 0 4240n 0 4260n 0 4280n 0 4300n 0 4320n 0 4340n 0 4360n 0 4380n 0 4400n 0 4420n 0 4440n 0 4460n 0 4480n 0 4500n 0 4520n 0 4540n 0 4560n 0 4580n 0 4600n 0 4620n 0 4640n 0 4660n 0 4680n 0 4700n 0 4720n 0 4740n 0 4760n 0 4780n 0 4800n 0 4820n 0 4840n 0 4860n 0 4880n 0 4900n 0 4920n 0 4940n 0 4960n 0 4980n 0 5000n 0 5020n 0 5040n 0 5060n 0 5080n 0 5100n 0 5120n 0 5140n 0 5160n 0 5180n 0 5200n 0 5220n 0 5240n 0 5260n 0 5280n 0 5300n 0 5320n 0 5340n 0 5360n 0 5380n 0 5400n 0 5420n 0 5440n 0 5460n 0 5480n 0 5500n 0 5520n 0 5540n 0 5560n 0 5580n 0 5600n 0 5620n 0 5640n 0 5660n 0 5680n 0 5700n 0 5720n 0 5740n 0 5760n 0 5780n 0 5800n 0 5820n 0 5840n 0 5860n 0 5880n 0 5900n 0 5920n 0 5940n 0 5960n 0 5980n 0 6000n 0)
R1 grid vss 1k
.ends early_steps
