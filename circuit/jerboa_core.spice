* jerboa-rail core
.include jerboa_bias.spice
.include jerboa_ea.spice
.include jerboa_ilim.spice

.subckt jerboa_core vin vout vss vref fb gate sense en
Xbias vin vss en pbias nbias tbias enb jerboa_bias
Xea vin vout vss vref fb gate pbias tbias enb jerboa_ea
Xilim vin sense gate vss nbias jerboa_ilim
.ends jerboa_core
