* jerboa-rail gate drive at 20 mA and 3.0 V
.include ../circuit/jerboa_ldo.spice
.include fixture.spice

* supply ramped to the corner's level, then lowered to 3.0 V
Vsupply source 0 pwl(0 0 100u {vdd} 200u {vdd} 210u 3.0)
Rsupply source vin 0.1
Csupply vin 0 100n
Xref vref 0 reference
Ren vin en 1k
Xtrim vin 0 trim4 trim3 trim2 trim1 trim0 trim_pins code=16
Xcap vout 0 output_cap cout=0.47u
Vload load_set 0 pwl(0 0 250u 0 260u 20m)
Xload vout 0 load_set electronic_load
Xdut vin vout 0 vref en trim4 trim3 trim2 trim1 trim0 jerboa_ldo

* sum the 16 second-stage units
.save v(vout) v(vin) v(xdut.gate)
.save @n.xdut.xcore.xea.xm7a.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7b.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7c.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7d.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7e.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7f.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7g.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7h.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7i.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7j.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7k.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7l.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7m.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7n.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7o.nsg13_hv_nmos[ids] @n.xdut.xcore.xea.xm7p.nsg13_hv_nmos[ids]

.control
set num_threads=1

* run at the corner's temperature, then at 105 C
tran 1u 450u uic
let stage = @n.xdut.xcore.xea.xm7a.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7b.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7c.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7d.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7e.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7f.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7g.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7h.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7i.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7j.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7k.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7l.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7m.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7n.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7o.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7p.nsg13_hv_nmos[ids]
meas tran stage_current avg stage from=400u to=450u
let room_v = v(vin) - v(xdut.gate)
meas tran room avg room_v from=400u to=450u
meas tran vout_low avg v(vout) from=400u to=450u
let cs_current_ua = 1e6 * stage_current
echo "cs_current_ua = $&cs_current_ua"
echo "pullup_room_v = $&room"
option temp=105
tran 1u 450u uic
let stage = @n.xdut.xcore.xea.xm7a.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7b.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7c.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7d.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7e.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7f.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7g.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7h.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7i.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7j.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7k.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7l.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7m.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7n.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7o.nsg13_hv_nmos[ids] + @n.xdut.xcore.xea.xm7p.nsg13_hv_nmos[ids]
meas tran stage_current avg stage from=400u to=450u
let room_v = v(vin) - v(xdut.gate)
meas tran room avg room_v from=400u to=450u
meas tran vout_low_hot avg v(vout) from=400u to=450u
let cs_current_ua = 1e6 * stage_current
echo "cs_current_ua = $&cs_current_ua"
echo "pullup_room_v = $&room"
.endc
.end
