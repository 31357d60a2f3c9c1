* jerboa-rail power-mode leaf soft-start ramp
.include ../../circuit/jerboa_power.spice

* The bias cell's outputs at typical, slow_cold and fast_hot, read once from its schematic
* under the pull-up load. Each corner has its own supply, which picks the set.
.param pbias_drop = {vdd < 3.15 ? 0.975 : vdd > 3.45 ? 0.760 : 0.878}
.param nbias_level = {vdd < 3.15 ? 0.950 : vdd > 3.45 ? 0.833 : 0.896}
.param floor_level = {vdd < 3.15 ? 0.798 : vdd > 3.45 ? 0.700 : 0.753}

* supply, and en raised at 20 us through the pin's 1 kOhm
Vin vin 0 {vdd}
Venable enable 0 pwl(0 0 20u 0 21u {vdd})
Ren enable en 1k

* bias outputs that follow en, as the bias cell's clamps do
Epbias vin pbias enable 0 {pbias_drop / vdd}
Enbias nbias 0 enable 0 {nbias_level / vdd}
Efloor floor 0 enable 0 {floor_level / vdd}

* reference through its 10 kOhm source
Vref reference 0 0.9
Rref reference vref 10k

* output held discharged, with the divider taps as its fractions
Vout vout 0 0
Erise tap_rise 0 vout 0 0.749
Efall tap_fall 0 vout 0 0.745

* pass gate pulled up about as hard as I_P, and ready into a logic input
Rgate vin gate 15k
Cready ready 0 1p

Xpower vin 0 vout vref en gate pbias nbias floor tap_rise tap_fall ready jerboa_power

.save v(xpower.ramp) v(en)

.control
set num_threads=1
echo "power: en raised at 20 us, ramp from 0.2 to 1.2 V"
tran 0.5u 300u

* slope over the span that the output follows to 1.2 V
meas tran ramp_low when v(xpower.ramp)=0.2 rise=1 > /dev/null
meas tran ramp_high when v(xpower.ramp)=1.2 rise=1 > /dev/null
let slope_v_per_ms = 1e-3 / (ramp_high - ramp_low)
let start_us = 1e6 * (ramp_low - 20u)
echo "power: ramp passes 0.2 V $&start_us us after en"
echo "slope_v_per_ms = $&slope_v_per_ms"
.endc
.end
