* Current limit pair sweep
.include ../../circuit/jerboa_pass.spice
.include ../../circuit/jerboa_ilim.spice
.options method=gear reltol=1e-4

* Hold the rail, the drop and the pass gate
vsup vin 0 {vdd}
vdrop vin sense 0
vgate gate 0 1.25

* Bias nbias from the fixture
ibias vin nbias 10u
XMB nbias nbias 0 0 sg13_hv_nmos w=2u l=1u

XLIM vin sense gate 0 nbias jerboa_ilim

* Copy the unit for its slope
vunit vin unit_s 0
vsg unit_s unit_g 0.5
XMU 0 unit_g unit_s unit_s sg13_hv_pmos w=600u l=1u ng=60

* Measure R_S with the pass device off
itest rs_low rs_high 1m
XRS rs_high rs_low 0 rs_high 0 jerboa_pass
vrs rs_low 0 0

* Expose the temperature
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1

* Sweep the drop
echo "sweep the drop across the pair"
dc vdrop 0 0.15 0.2m
let igate = -i(vgate)
let isense = i(vdrop)
let drop = v(vin) - v(sense)
let ut = 1.380649e-23*v(kelvin)[0]/1.602177e-19
let rs_ohm = v(rs_high)[0]/1m
let drop30 = 30m*rs_ohm
meas dc trip find drop when igate=1u rise=1
meas dc iop find isense when igate=1u rise=1
meas dc ig30 find igate when drop=drop30

* Report the threshold
let trip_mv = trip*1e3
let iop_ua = iop*1e6
let n_pair = trip/(ut*ln(8))
let release_ma = trip/rs_ohm*1e3
let release30_ua = ig30*1e6
echo "trip_mv = $&trip_mv"
echo "n_pair = $&n_pair"
echo "iop_ua = $&iop_ua"
echo "rs_ohm = $&rs_ohm"
echo "release_ma = $&release_ma"
echo "release30_ua = $&release30_ua"
set iop_high = $&iop
let iop_low = iop/8
set iop_low = $&iop_low
set ut = $&ut

* Sweep the lone unit
echo "sweep the unit between I and I/8"
dc vsg 0 1 0.5m
let iu = i(vunit)
let vsg = v(unit_s) - v(unit_g)
meas dc vsg_high find vsg when iu=$iop_high
meas dc vsg_low find vsg when iu=$iop_low
let n_slope = (vsg_high - vsg_low)/($ut*ln(8))
echo "n_slope = $&n_slope"

* Estimate the inversion coefficient
* Take the gm/Id reference as the peak over the two decades below I,
* because drain leakage at 105 C spoils a single deep point.
let gmid = deriv(ln(iu))/deriv(vsg)
let iop_deep = $iop_high/100
meas dc vsg_deep find vsg when iu=iop_deep
meas dc gmid_op find gmid when iu=$iop_high
meas dc gmid_peak max gmid from=vsg_deep to=vsg_high
let ratio = gmid_op/gmid_peak
let ic_unit = ((2/ratio - 1)^2 - 1)/4
echo "ic_unit = $&ic_unit"
.endc
.end
