* jerboa_bias block bench
.include ../../circuit/jerboa_bias.spice
.options method=gear reltol=1e-4

.param tramp=10u
.param toff1={tramp+200u} ton={tramp+350u} toff2={tramp+550u}

* drive supply and enable
Vsup supply 0 PWL(0 0 {tramp} {vdd})
Rsup supply vin 10
Ven enpin 0 PWL(0 0 {tramp} {vdd} {toff1} {vdd} {toff1+100n} 0 {ton} 0 {ton+100n} {vdd} {toff2} {vdd} {toff2+100n} 0)
Ren enpin en 1k

XBIAS vin 0 en pbias nbias tbias enb jerboa_bias

* load with pass gate pull-up copies
* Their sources sit on a copy of vin, so the current of Vsup is the block alone.
Efix vfix 0 vin 0 1
Bpload pload 0 V=max(v(vin)-1.2, 0)
Vpsense psense pload 0
XLP1 psense pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP2 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP3 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP4 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP5 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP6 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP7 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP8 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP9 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP10 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP11 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP12 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP13 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP14 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP15 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP16 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP17 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP18 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP19 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP20 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP21 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4
XLP22 pload pbias vfix vfix sg13_hv_pmos w=24u l=2u ng=4

* load with first stage tail copies
Vtload tload 0 0.5
Vtsense tload tsense 0
XLT1 tsense tbias 0 0 sg13_lv_nmos w=4u l=2u
XLT2 tload tbias 0 0 sg13_lv_nmos w=4u l=2u
XLT3 tload tbias 0 0 sg13_lv_nmos w=4u l=2u

* load with current limit copies
Vnload nload 0 2.5
Vnsense nload nsense 0
XLN1 nsense nbias 0 0 sg13_hv_nmos w=2u l=1u
XLN2 nload nbias 0 0 sg13_hv_nmos w=2u l=1u

* load enb, estimate of the pass gate hold device
Cenb enb 0 50f

.control
set num_threads=1
save all @n.xbias.xms5.nsg13_hv_pmos[ids] @n.xbias.xms12.nsg13_hv_nmos[ids]

* run fast ramp and enable cases
echo "bench: vin ramp 10 us, then en lowered, raised and lowered again"
tran 20n 670u
let iu = i(vpsense)
let itail = i(vtsense)
let inmos = i(vnsense)
let iq = -i(vsup)
let ileg = abs(@n.xbias.xms5.nsg13_hv_pmos[ids]) + abs(@n.xbias.xms12.nsg13_hv_nmos[ids])

* measure fast ramp
meas tran r1_iu find iu at=160u > /dev/null
meas tran r1_tail find itail at=160u > /dev/null
meas tran r1_nmos find inmos at=160u > /dev/null
meas tran r1_iq find iq at=160u > /dev/null
meas tran r1_leg find ileg at=160u > /dev/null
let r1_settle = 0.9*r1_iu
meas tran r1_start when iu=$&r1_settle cross=1 > /dev/null
let ramp10u_iu_ua = r1_iu*1e6
let ramp10u_tail_ua = r1_tail*1e6
let ramp10u_nmos_ua = r1_nmos*1e6
let ramp10u_iq_ua = r1_iq*1e6
let ramp10u_startup_ua = r1_leg*1e6
let ramp10u_tstart_us = r1_start*1e6
let ramp10u_leg_peak_ua = vecmax(ileg)*1e6
let ramp10u_started = (r1_iu gt 5u) & (r1_iu lt 20u)
echo "ramp10u_iu_ua = $&ramp10u_iu_ua"
echo "ramp10u_tail_ua = $&ramp10u_tail_ua"
echo "ramp10u_nmos_ua = $&ramp10u_nmos_ua"
echo "ramp10u_iq_ua = $&ramp10u_iq_ua"
echo "ramp10u_startup_ua = $&ramp10u_startup_ua"
echo "ramp10u_leg_peak_ua = $&ramp10u_leg_peak_ua"
echo "ramp10u_tstart_us = $&ramp10u_tstart_us"
echo "ramp10u_started = $&ramp10u_started"

* measure en lowered
meas tran d1_iq find iq at=310u > /dev/null
meas tran d1_iu find iu at=310u > /dev/null
meas tran d1_pbias find v(pbias) at=310u > /dev/null
meas tran d1_vin find v(vin) at=310u > /dev/null
meas tran d1_nbias find v(nbias) at=310u > /dev/null
meas tran d1_tbias find v(tbias) at=310u > /dev/null
meas tran d1_enb find v(enb) at=310u > /dev/null
let disable_off_ua = d1_iq*1e6
let disable_iu_ua = d1_iu*1e6
let disable_pbias_mv = (d1_vin - d1_pbias)*1e3
let disable_nbias_mv = d1_nbias*1e3
let disable_tbias_mv = d1_tbias*1e3
let disable_enb_v = d1_enb
echo "disable_off_ua = $&disable_off_ua"
echo "disable_iu_ua = $&disable_iu_ua"
echo "disable_pbias_mv = $&disable_pbias_mv"
echo "disable_nbias_mv = $&disable_nbias_mv"
echo "disable_tbias_mv = $&disable_tbias_mv"
echo "disable_enb_v = $&disable_enb_v"

* measure en raised with vin present
meas tran e1_iu find iu at=510u > /dev/null
meas tran e1_tail find itail at=510u > /dev/null
meas tran e1_iq find iq at=510u > /dev/null
meas tran e1_leg find ileg at=510u > /dev/null
meas tran e1_enb find v(enb) at=510u > /dev/null
let e1_settle = 0.9*e1_iu
meas tran e1_start when iu=$&e1_settle cross=1 from=360u > /dev/null
let enable_iu_ua = e1_iu*1e6
let enable_tail_ua = e1_tail*1e6
let enable_iq_ua = e1_iq*1e6
let enable_startup_ua = e1_leg*1e6
let enable_tstart_us = (e1_start - 360u)*1e6
let enable_enb_v = e1_enb
let enable_started = (e1_iu gt 5u) & (e1_iu lt 20u)
echo "enable_iu_ua = $&enable_iu_ua"
echo "enable_tail_ua = $&enable_tail_ua"
echo "enable_iq_ua = $&enable_iq_ua"
echo "enable_startup_ua = $&enable_startup_ua"
echo "enable_tstart_us = $&enable_tstart_us"
echo "enable_enb_v = $&enable_enb_v"
echo "enable_started = $&enable_started"

* measure en lowered again
meas tran d2_iq find iq at=660u > /dev/null
meas tran d2_iu find iu at=660u > /dev/null
let disable2_off_ua = d2_iq*1e6
let disable2_iu_ua = d2_iu*1e6
echo "disable2_off_ua = $&disable2_off_ua"
echo "disable2_iu_ua = $&disable2_iu_ua"
let r1_tbias_max = vecmax(v(tbias))

* run slow ramp
echo "bench: vin ramp 1 ms"
alterparam tramp=1m
reset
save all @n.xbias.xms5.nsg13_hv_pmos[ids] @n.xbias.xms12.nsg13_hv_nmos[ids]
tran 100n 1.16m
let iu = i(vpsense)
let itail = i(vtsense)
let iq = -i(vsup)
let ileg = abs(@n.xbias.xms5.nsg13_hv_pmos[ids]) + abs(@n.xbias.xms12.nsg13_hv_nmos[ids])

* measure slow ramp
meas tran r2_iu find iu at=1.15m > /dev/null
meas tran r2_tail find itail at=1.15m > /dev/null
meas tran r2_iq find iq at=1.15m > /dev/null
meas tran r2_leg find ileg at=1.15m > /dev/null
let r2_settle = 0.9*r2_iu
meas tran r2_vstart find v(vin) when iu=$&r2_settle cross=1 > /dev/null
let ramp1m_iu_ua = r2_iu*1e6
let ramp1m_tail_ua = r2_tail*1e6
let ramp1m_iq_ua = r2_iq*1e6
let ramp1m_startup_ua = r2_leg*1e6
let ramp1m_vstart_v = r2_vstart
let ramp1m_started = (r2_iu gt 5u) & (r2_iu lt 20u)
echo "ramp1m_iu_ua = $&ramp1m_iu_ua"
echo "ramp1m_tail_ua = $&ramp1m_tail_ua"
echo "ramp1m_iq_ua = $&ramp1m_iq_ua"
echo "ramp1m_startup_ua = $&ramp1m_startup_ua"
echo "ramp1m_vstart_v = $&ramp1m_vstart_v"
echo "ramp1m_started = $&ramp1m_started"

* check lv tail node
* The tail diode is an lv device, so tbias must stay well below 1.5 V during start-up.
let tbias_max_v = max(tran1.r1_tbias_max, vecmax(v(tbias)))
echo "tbias_max_v = $&tbias_max_v"

* summarize cases
let iu_ua = tran1.ramp10u_iu_ua
let iu_tail_ua = tran1.ramp10u_tail_ua
let iu_nmos_ua = tran1.ramp10u_nmos_ua
let iq_ua = tran1.ramp10u_iq_ua
let startup_ua = max(max(tran1.ramp10u_startup_ua, tran1.enable_startup_ua), ramp1m_startup_ua)
let off_ua = max(tran1.disable_off_ua, tran1.disable2_off_ua)
let started = tran1.ramp10u_started & tran1.enable_started & ramp1m_started
echo "iu_ua = $&iu_ua"
echo "iu_tail_ua = $&iu_tail_ua"
echo "iu_nmos_ua = $&iu_nmos_ua"
echo "iq_ua = $&iq_ua"
echo "startup_ua = $&startup_ua"
echo "off_ua = $&off_ua"
echo "started = $&started"
.endc

.end
