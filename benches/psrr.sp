* jerboa-rail supply rejection
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply level={vdd} acmag=1
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout={cout}
Vload load_set 0 {iload}
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

.control
set num_threads=1
op

* check the operating point regulates
let vout_op = v(vout)
echo "op_vout_v = $&vout_op"
if vout_op < 1.1
  echo "psrr: operating point is not regulating"
  quit 1
end
if vout_op > 1.3
  echo "psrr: operating point is not regulating"
  quit 1
end

* read the rejection from the supply pin to the output
ac dec 20 100 100meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_db find rejection at=100k
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1meg_db find rejection at=1meg
meas ac psrr_worst_db min rejection from=100 to=10meg
.endc
.end
