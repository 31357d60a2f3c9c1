* jerboa-rail loop trace, three returns from vout to the gate
* The cells come from a copy of circuit/*.spice that benches/loop_trace.py writes at run time, in
* which the error amplifier's vout net is split in two: vout_supply feeds the first stage's
* mirror and the transconductor, and vout_rl is the output end of R_L. The deck alone does
* not run, because it includes none of the circuit files.
.include fixture.spice

Xsupply vin 0 supply level={vdd}
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout={cout}
Vload load_set 0 {iload}
Xload vout 0 load_set electronic_load

* regulator with each return on its own node
* Each split node hangs from vout through a zero-volt source, so the operating point is the
* regulating one and every branch current still reaches vout.
Xcore vin vout 0 vref fb gate sense en vout_supply vout_rl jerboa_core
Xpass vin sense gate vout 0 jerboa_pass
Xdivider vout_divider 0 fb vin trim4 trim3 trim2 trim1 trim0 jerboa_divider
Vdivider vout_divider vout dc 0 ac 0
Vsupply vout_supply vout dc 0 ac 0
Vrl vout_rl vout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* check the operating point regulates
let vout_op = v(vout)
echo "op_vout_v = $&vout_op"
if vout_op < 1.1
  echo "loop_trace: operating point is not regulating"
  quit 1
end
if vout_op > 1.3
  echo "loop_trace: operating point is not regulating"
  quit 1
end

* print the branch currents out of vout
let gate_v = v(gate)
let divider_ua = -1e6 * i(vdivider)
let supply_ua = -1e6 * i(vsupply)
let rl_ua = 1e6 * i(vrl)
echo "op_gate_v = $&gate_v"
echo "op_divider_ua = $&divider_ua"
echo "op_supply_ua = $&supply_ua"
echo "op_rl_into_vout_ua = $&rl_ua"

* inject in each branch in turn
alter vdivider ac = 1
ac dec 1 1m 10
wrdata trace_divider.dat v(vout) v(xcore.xea.v1)
alter vdivider ac = 0
alter vsupply ac = 1
ac dec 1 1m 10
wrdata trace_supply.dat v(vout) v(xcore.xea.v1)
alter vsupply ac = 0
alter vrl ac = 1
ac dec 1 1m 10
wrdata trace_rl.dat v(vout) v(xcore.xea.v1)
.endc
.end
