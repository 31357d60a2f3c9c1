* jerboa-rail loop gain, Tian probe at fb
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

Xsupply vin 0 supply level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout={cout}
Vload load_set 0 {iload}
Xload vout 0 load_set electronic_load

* regulator opened at fb
* The probe sits between the divider tap and the amplifier input, which is a MOS gate.
Xcore vin vout 0 vref fbamp gate sense en jerboa_core
Xpass vin sense gate vout 0 jerboa_pass
Xdivider vout 0 fbtap vin trim4 trim3 trim2 trim1 trim0 jerboa_divider
Vprobe fbamp fbtap dc 0 ac 1
Iprobe 0 fbamp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* check the operating point regulates
let vout_op = v(vout)
echo "op_vout_v = $&vout_op"
if vout_op < 1.1
  echo "loop: operating point is not regulating"
  quit 1
end
if vout_op > 1.3
  echo "loop: operating point is not regulating"
  quit 1
end

* inject a voltage, then a current
* The sweep starts at 1 mHz for the sign of the gain near DC: the local loop through the
* supply and R_L can put a pole of the opened loop below 1 Hz. The figures read it from 1 Hz.
ac dec 40 1m 1g
let drive = v(gate) - v(vout)
wrdata loop_v.dat v(fbamp) i(vprobe) drive v(fbtap) v(vout)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1m 1g
wrdata loop_i.dat v(fbamp) i(vprobe)
.endc
.end
