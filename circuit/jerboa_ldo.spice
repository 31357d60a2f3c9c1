* jerboa-rail regulator
.include jerboa_core.spice
.include jerboa_pass.spice
.include jerboa_divider.spice
.include jerboa_power.spice

.subckt jerboa_ldo vin vout vss vref en trim4 trim3 trim2 trim1 trim0 ready
Xcore vin vout vss vref fb gate sense en pbias nbias floor jerboa_core
Xpass vin sense gate vout vss jerboa_pass
Xdivider vout vss fb vin trim4 trim3 trim2 trim1 trim0 tap_rise tap_fall jerboa_divider
Xpower vin vss vout vref en gate pbias nbias floor tap_rise tap_fall ready jerboa_power
.ends jerboa_ldo
