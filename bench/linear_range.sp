Linear input range over three decades of gm

.include $ROOT/netlist/cauvo_gmp.spice

* Supply after the header drop
Vdda vdda 0 {vdd - 0.02}

* Bias, and one tuning block for each setting
XB vbp vbpl vrefm vcm vpre vg1o vdda 0 cauvo_bias
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
XT1 c1 vg1o g1 gc1 vbp vdda 0 cauvo_tune
XT2 c2 vg1o g2 gc2 vbp vdda 0 cauvo_tune
XT3 c3 vg1o g3 gc3 vbp vdda 0 cauvo_tune
XT4 c4 vg1o g4 gc4 vbp vdda 0 cauvo_tune

* Differential input about a buffered copy of vcm, one slow ramp for every device
* The copy takes the output currents, which would pull the reference string.
Ecm cm 0 vcm 0 1
Vd vd 0 dc 0 ac 1 pwl(0 -0.4 2m 0.4)
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* gmo at four settings, and both halves of gmp with their loss at the top
X1 inp inn o1 vg1o g1 gc1 vrefm vbp vdda 0 cauvo_ota
X2 inp inn o2 vg1o g2 gc2 vrefm vbp vdda 0 cauvo_ota
X3 inp inn o3 vg1o g3 gc3 vrefm vbp vdda 0 cauvo_ota
X4 inp inn o4 vg1o g4 gc4 vrefm vbp vdda 0 cauvo_ota
X5 inp inn o5 vg1o g1 gc1 vrefm vbp vbpl vdda 0 cauvo_gmp
X6 inp inn o5 vg1o g1 gc1 vrefm vbp vbpl vdda 0 cauvo_gmp

* Outputs held at the common mode
Vo1 o1 cm 0
Vo2 o2 cm 0
Vo3 o3 cm 0
Vo4 o4 cm 0
Vo5 o5 cm 0

.control
set num_threads=1

* Find the control voltages a decade of gm apart
* Between the clamps vg2 roughly follows vctrl, so the first guess for each setting lies a nominal
* n UT ln 10 (77 mV) a decade below vg1o, and three secant steps on log gm refine each one, since
* the slope of the tuning block and n are only known from the run. A DC sweep of vctrl for the
* guesses falls back on gmin stepping at every point and runs for 25 minutes at ss_cold.
* Values are kept in variables, because vectors do not outlive the plot that made them.
op
let guess2 = v(vg1o) - 0.077
let guess3 = v(vg1o) - 0.154
let guess4 = v(vg1o) - 0.231
set guess2 = "$&guess2"
set guess3 = "$&guess3"
set guess4 = "$&guess4"
ac lin 1 1k 1k
let top = mag(i(vo1))
set top = "$&top"
foreach setting 2 3 4
  let wanted = $top/10^($setting - 1)
  set wanted = "$&wanted"
  if $setting = 2
    let start = $guess2
  end
  if $setting = 3
    let start = $guess3
  end
  if $setting = 4
    let start = $guess4
  end
  let above = start + 0.02
  set low = "$&start"
  set high = "$&above"
  alter vc$setting dc = $high
  ac lin 1 1k 1k
  let gain = ln(mag(i(vo$setting)))
  set loggain_high = "$&gain"
  repeat 3
    alter vc$setting dc = $low
    ac lin 1 1k 1k
    let gain = ln(mag(i(vo$setting)))
    let next = $low + (ln($wanted) - gain)*($high - $low)/($loggain_high - gain)
    set loggain_high = "$&gain"
    set high = $low
    set low = "$&next"
  end
  alter vc$setting dc = $low
end

* Check the settings
ac lin 1 1k 1k
let gm_k1_us = 1e6*mag(i(vo1))
let gm_k01_ratio = mag(i(vo1))/mag(i(vo2))
let gm_k001_ratio = mag(i(vo1))/mag(i(vo3))
let gm_k0001_ratio = mag(i(vo1))/mag(i(vo4))
let gmp_net_pct = -100*real(i(vo5))/real(i(vo1))
print gm_k1_us gm_k01_ratio gm_k001_ratio gm_k0001_ratio gmp_net_pct
op
print v(c2) v(c3) v(c4) v(vcm) v(x1.sca) v(x1.xma.m) v(x1.d1a) v(x4.sca) v(x5.xloss.sca)
let supply_ua = -i(vdda)*1e6
print supply_ua

* Sweep the differential input
* A slow transient ramp stands in for a DC sweep, because the DC sweep falls back on gmin
* stepping at nearly every point in this simulator mode and runs for many minutes.
tran 2u 2m
linearize
let vdiff = v(vd)
setscale vdiff
wrdata linear_range.txt i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)
.endc

.end
