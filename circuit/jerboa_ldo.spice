* jerboa-rail regulator
.include jerboa_core.spice
.include jerboa_pass.spice
.include jerboa_divider.spice

.subckt jerboa_ldo vin vout vss vref en trim4 trim3 trim2 trim1 trim0
Xcore vin vout vss vref fb gate sense en jerboa_core
Xpass vin sense gate vout vss jerboa_pass
Xdivider vout vss fb vin trim4 trim3 trim2 trim1 trim0 jerboa_divider
.ends jerboa_ldo
