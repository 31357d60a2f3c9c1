* jerboa-rail divider tap ratio
.include ../circuit/jerboa_divider.spice
.include fixture.spice

* Read the ratio to well under a ppm, far below the row's 0.1%
.options reltol=1e-6 vntol=1e-10

Xsupply vin 0 supply level={vdd}
Vout vout 0 dc 1.2

* one divider at each code, on a shared vout and vin
Xtrim_low vin 0 low4 low3 low2 low1 low0 trim_pins code=0
Xlow vout 0 fb_low vin low4 low3 low2 low1 low0 jerboa_divider
Xtrim_mid vin 0 mid4 mid3 mid2 mid1 mid0 trim_pins code=16
Xmid vout 0 fb_mid vin mid4 mid3 mid2 mid1 mid0 jerboa_divider
Xtrim_high vin 0 high4 high3 high2 high1 high0 trim_pins code=31
Xhigh vout 0 fb_high vin high4 high3 high2 high1 high0 jerboa_divider

.save v(vout) v(fb_low) v(fb_mid) v(fb_high)

.control
set num_threads=1
echo "ratio: operating point at codes 0, 16 and 31"
op

* compare each tap with its unit count, (265 - code) of 332
let design_low = 265/332
let design_mid = 249/332
let design_high = 234/332
let error_low = 100 * abs(v(fb_low)/v(vout) - design_low) / design_low
let error_mid = 100 * abs(v(fb_mid)/v(vout) - design_mid) / design_mid
let error_high = 100 * abs(v(fb_high)/v(vout) - design_high) / design_high
echo "ratio: code 0 error $&error_low %, code 16 error $&error_mid %, code 31 error $&error_high %"

* keep the worst of the three
let error_pct = error_low
if error_mid > error_pct
  let error_pct = error_mid
end
if error_high > error_pct
  let error_pct = error_high
end
echo "error_pct = $&error_pct"
.endc
.end
