* Current limit block bench
.include ../../circuit/jerboa_pass.spice
.include ../../circuit/jerboa_ilim.spice
.options method=gear reltol=1e-4

* Ramp the rail through its resistance
vsup supply 0 pwl(0 0 10u {vdd})
RSUP supply vin 0.2

* Insert ammeters at the block pins
vamp_pass vin vin_pass 0
vamp_vin vin vin_ilim 0
vamp_sense sense sense_ilim 0
vamp_gate gate gate_ilim 0

* Stand in for I_P
* Fade the 220 uA within about 100 mV of vin, as the PMOS would, to keep
* the gate from being pushed above the rail.
bip vin gate i=220u*(1 - exp(-max(v(vin) - v(gate), 0)/50m))
XRL1 gate load1 0 rppd w=1u l=14u
XRL2 load1 vout 0 rppd w=1u l=14u

* Stand in for the second stage
* Sink gate current at 5 mS above vout = 1.2 V to hold the pass device at its
* real operating point. Without it the gate climbs to the rail at 20 mA.
bamp gate 0 i=5m*20m*ln(1 + exp((v(vout) - 1.2)/20m))

* Bias nbias from the fixture
* Ramp the 10 uA with the rail to avoid forcing current into a dead supply.
ibias vin nbias pwl(0 0 10u 10u)
XMB nbias nbias 0 0 sg13_hv_nmos w=2u l=1u

* Add the output capacitor
COUT vout cout1 0.47u
RESR cout1 cout2 10m
LESL cout2 0 1n

* Draw 20 mA, fading out below 100 mV
vload load_on 0 pwl(0 0 20u 0 25u 1)
bload vout 0 i=20m*v(load_on)*tanh(v(vout)/100m)

* Short vout through 0.1 Ohm with 1 us edges
vshort short_on 0 pwl(0 0 100u 0 101u 1 200u 1 201u 0)
bshort vout 0 i=v(vout)*v(short_on)/100m

XPASS vin_pass sense gate vout 0 jerboa_pass
XLIM vin_ilim sense_ilim gate_ilim 0 nbias jerboa_ilim

.control
set num_threads=1
echo "ramp, 20 mA load, short at 100 us, release at 200 us"
tran 20n 410u

* Check release at 20 mA
meas tran igate_max max i(vamp_gate) from=40u to=90u
meas tran igate_min min i(vamp_gate) from=40u to=90u
meas tran ivin_avg avg i(vamp_vin) from=40u to=90u
meas tran isense_avg avg i(vamp_sense) from=40u to=90u
meas tran vout_before avg v(vout) from=80u to=90u
let release_ua = max(abs(igate_max), abs(igate_min))*1e6
let iq_ilim_ua = (ivin_avg + isense_avg)*1e6
echo "release_ua = $&release_ua"
echo "iq_ilim_ua = $&iq_ilim_ua"

* Check the settled short
meas tran ipeak max i(vamp_pass) from=100u to=110u
meas tran isc_low min i(vamp_pass) from=150u to=200u
meas tran isc_high max i(vamp_pass) from=150u to=200u
meas tran isc_avg avg i(vamp_pass) from=150u to=200u
let ipeak_ma = ipeak*1e3
let isc_low_ma = isc_low*1e3
let isc_high_ma = isc_high*1e3
let ring_pct = (isc_high - isc_low)/isc_avg*100
echo "ipeak_ma = $&ipeak_ma"
echo "isc_ma = $&isc_low_ma"
echo "isc_ma = $&isc_high_ma"
echo "ring_pct = $&ring_pct"

* Check recovery 200 us after release
meas tran vout_after find v(vout) at=401u
let recovery_pct = abs(vout_after - vout_before)/vout_before*100
echo "recovery_pct = $&recovery_pct"

* Save waveforms
wrdata ilim_tran.txt v(vin) v(gate) v(vout) i(vamp_pass) v(xlim.trip) i(vamp_gate)
.endc
.end
