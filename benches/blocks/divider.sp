* divider block bench
.include ../../circuit/jerboa_divider.spice

* Tighten the tolerances, since the ratio is read to a fraction of a ppm
.options reltol=1e-6 vntol=1e-10 abstol=1e-16

* Start the operating point from gmin stepping, because the direct first iteration
* from all-zero nodes often meets a singular matrix in the string
.options noopiter

* Trim code and its bits
.param code=16
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* Supplies
Vout vout 0 dc 1.2 ac 1
Vsupply supply 0 {vdd}
Rsupply supply vin 10

* Trim pins through 1 kOhm
Vtrim0 trim0_drive 0 {vdd*bit0}
Vtrim1 trim1_drive 0 {vdd*bit1}
Vtrim2 trim2_drive 0 {vdd*bit2}
Vtrim3 trim3_drive 0 {vdd*bit3}
Vtrim4 trim4_drive 0 {vdd*bit4}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k

* Device under test with the error amplifier's input on fb
Xdivider vout 0 fb vin trim4 trim3 trim2 trim1 trim0 jerboa_divider
Cload fb 0 100f

.control
set num_threads=1
save v(fb) v(vout) i(Vout) i(Vtrim0) i(Vtrim1) i(Vtrim2) i(Vtrim3) i(Vtrim4)

* Keep running figures in variables, since each analysis opens a new plot
set worst_ppm = 0
set worst_code = 0
set pin_na = 0
set pole_mhz = 1e6
set string_ua = 0

* Step every code
let step = 0
while step < 32
  set this_code = "$&step"
  alterparam code = $this_code
  reset
  op

  * Compare the ratio with the unit count
  let ratio = v(fb)/v(vout)
  let ideal = (265 - $this_code)/332
  let error_ppm = (ratio/ideal - 1)*1e6
  echo "code $this_code  fb/vout $&ratio  ideal $&ideal  error $&error_ppm ppm"
  let size = abs(error_ppm)
  let worst = $worst_ppm
  if size > worst
    set worst_ppm = "$&size"
    set worst_code = "$this_code"
  end

  * Track the largest trim pin current
  foreach pin_source Vtrim0 Vtrim1 Vtrim2 Vtrim3 Vtrim4
    let pin = 1e9*abs(i($pin_source))
    let largest = $pin_na
    if pin > largest
      set pin_na = "$&pin"
    end
  end
  let current = -1e6*i(Vout)
  set string_ua = "$&current"

  * Find the fb pole at both ends and the middle code
  if ($this_code = 0) | ($this_code = 16) | ($this_code = 31)
    ac dec 100 1e5 1e10
    let gain = vm(fb)
    let hertz = real(frequency)
    let corner_gain = gain[0]/sqrt(2)
    let point = 1
    while gain[$&point] > corner_gain
      let point = point + 1
    end
    let above = point - 1
    let span = log10(hertz[$&point]/hertz[$&above])
    let share = (gain[$&above] - corner_gain)/(gain[$&above] - gain[$&point])
    let pole_now = hertz[$&above]*10^(span*share)/1e6
    echo "code $this_code  fb pole $&pole_now MHz"
    let lowest = $pole_mhz
    if pole_now < lowest
      set pole_mhz = "$&pole_now"
    end
  end

  let step = $this_code + 1
end

* Report the figures
echo "worst ratio error at code $worst_code"
echo "ratio_error_ppm = $worst_ppm"
echo "fb_pole_mhz = $pole_mhz"
echo "string_current_ua = $string_ua"
echo "trim_pin_current_na = $pin_na"
.endc

.end
