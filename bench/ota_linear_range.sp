Linear input range of the OTA core over three decades of gm

* Supply after the header drop
Vdda vdda 0 {vdd - 0.02}

* Input common mode, rising with temperature as the bias block's does
Bcm cm 0 V = 0.57 + 0.0007*temper

* Tail reference, 0.5 uA a unit
Ibp vbp 0 0.5u
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vrefm vrefm 0 0.4

* M1 unit replica at the density of Iss/2, source held at 0.20 V
Vsrc srep 0 0.2
Ig1 vdda vg1 0.4375u
XG1 vg1 vg1 srep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Tuning gates a decade apart, each from a replica at K times the density
Ig2 vdda vg2k01 43.75n
XG2 vg2k01 vg2k01 srep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Ig3 vdda vg2k001 4.375n
XG3 vg2k001 vg2k001 srep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Ig4 vdda vg2k0001 0.4375n
XG4 vg2k0001 vg2k0001 srep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Cascode gates 0.2 V above each tuning gate
Vc1 vc1 vg1 0.2
Vc2 vc2 vg2k01 0.2
Vc3 vc3 vg2k001 0.2
Vc4 vc4 vg2k0001 0.2

* Differential input, one slow ramp for every device
Vd vd 0 pwl(0 -0.5 2.5m 0.5)
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* OTA core at K = 1, 0.1, 0.01 and 0.001
X1 inp inn o1 vg1 vg1 vc1 vrefm vbp vdda 0 cauvo_ota
X2 inp inn o2 vg1 vg2k01 vc2 vrefm vbp vdda 0 cauvo_ota
X3 inp inn o3 vg1 vg2k001 vc3 vrefm vbp vdda 0 cauvo_ota
X4 inp inn o4 vg1 vg2k0001 vc4 vrefm vbp vdda 0 cauvo_ota

* Outputs held at the common mode
Vo1 o1 cm 0
Vo2 o2 cm 0
Vo3 o3 cm 0
Vo4 o4 cm 0

.control
set num_threads=1

* Operating point at zero input
op
print v(cm) v(vg1) v(vg2k0001) v(x1.d1a) v(x1.iob) v(x4.d1a) v(x4.iob)
let supply_ua = -i(vdda)*1e6
print supply_ua

* Sweep the differential input
* A slow transient ramp stands in for a DC sweep, because the DC sweep falls back on gmin
* stepping at nearly every point and runs for many minutes.
tran 2u 2.5m
linearize

* Measures skip a negative scale, so the input is offset by the 0.5 V start of the ramp
let vshift = v(vd) + 0.5
setscale vshift

* Find where gm falls by 10% on each side of zero
let gm1 = abs(deriv(i(vo1)))
let gm2 = abs(deriv(i(vo2)))
let gm3 = abs(deriv(i(vo3)))
let gm4 = abs(deriv(i(vo4)))
meas tran gm0_k1 find gm1 at=0.5
meas tran gm0_k01 find gm2 at=0.5
meas tran gm0_k001 find gm3 at=0.5
meas tran gm0_k0001 find gm4 at=0.5
let thr1 = 0.9*gm0_k1
let thr2 = 0.9*gm0_k01
let thr3 = 0.9*gm0_k001
let thr4 = 0.9*gm0_k0001
meas tran pos1 when gm1=$&thr1 fall=1 from=0.5
meas tran pos2 when gm2=$&thr2 fall=1 from=0.5
meas tran pos3 when gm3=$&thr3 fall=1 from=0.5
meas tran pos4 when gm4=$&thr4 fall=1 from=0.5

* Start the negative side past the first 50 mV, where the low-K outputs still settle
meas tran neg1 when gm1=$&thr1 rise=1 from=0.05
meas tran neg2 when gm2=$&thr2 rise=1 from=0.05
meas tran neg3 when gm3=$&thr3 rise=1 from=0.05
meas tran neg4 when gm4=$&thr4 rise=1 from=0.05

* Take the narrower side of each, then the spread of the four
let range_k1_mv = 1e3*(pos1 - neg1 - abs(pos1 + neg1 - 1.0))/2
let range_k01_mv = 1e3*(pos2 - neg2 - abs(pos2 + neg2 - 1.0))/2
let range_k001_mv = 1e3*(pos3 - neg3 - abs(pos3 + neg3 - 1.0))/2
let range_k0001_mv = 1e3*(pos4 - neg4 - abs(pos4 + neg4 - 1.0))/2
let low_a = (range_k1_mv + range_k01_mv - abs(range_k1_mv - range_k01_mv))/2
let low_b = (range_k001_mv + range_k0001_mv - abs(range_k001_mv - range_k0001_mv))/2
let high_a = (range_k1_mv + range_k01_mv + abs(range_k1_mv - range_k01_mv))/2
let high_b = (range_k001_mv + range_k0001_mv + abs(range_k001_mv - range_k0001_mv))/2
let range_min_mv = (low_a + low_b - abs(low_a - low_b))/2
let range_max_mv = (high_a + high_b + abs(high_a - high_b))/2
let change_pct = 100*(range_max_mv - range_min_mv)/range_min_mv
let gm0_k1_us = gm0_k1*1e6
let gm0_k0001_us = gm0_k0001*1e6
print gm0_k1_us gm0_k0001_us range_k1_mv range_k01_mv range_k001_mv range_k0001_mv change_pct
.endc

.end
