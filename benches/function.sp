* jerboa-rail function at the middle code
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply ramp=100u level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 500u 0 501u 0.5m 800u 0.5m 801u 10m 1100u 10m 1101u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.save v(vout) v(xdut.gate)

.control
set num_threads=1
tran 1u 1400u uic

* settle each load, then read the output and the pass VGS
meas tran vout_0 avg v(vout) from=450u to=500u
meas tran vout_05 avg v(vout) from=750u to=800u
meas tran vout_10 avg v(vout) from=1050u to=1100u
meas tran vout_20 avg v(vout) from=1350u to=1400u
let drive = v(xdut.gate) - v(vout)
meas tran vgs_0_v avg drive from=450u to=500u
meas tran vgs_05_v avg drive from=750u to=800u
meas tran vgs_10_v avg drive from=1050u to=1100u
meas tran vgs_20_v avg drive from=1350u to=1400u

* take the worst error of the three judged loads
let error = abs(vout_0 - 1.2)
if abs(vout_10 - 1.2) > error
  let error = abs(vout_10 - 1.2)
end
if abs(vout_20 - 1.2) > error
  let error = abs(vout_20 - 1.2)
end
let error_pct = 100 * error / 1.2
echo "error_pct = $&error_pct"
.endc
.end
