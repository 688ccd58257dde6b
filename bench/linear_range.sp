Linear input range over three decades of gm

.include $ROOT/netlist/cauvo_gmp.spice

* Supplies after the header drop
Vdd1 vdd1 0 {vdd - 0.02}
Vdda vdda 0 {vdd - 0.02}

* Input common mode, rising with temperature as the bias block's does
Bcm cm 0 V = 0.57 + 0.0007*temper

* Tail references, 0.5 uA and 25 nA a unit
Ibp vbp 0 0.5u
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibpl vbpl 0 25n
XBPL vbpl vbpl vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vrefm vrefm 0 0.4

* M1 replica at the density of Iss/2, source held at 0.20 V
Vsrc srep 0 0.2
Ig1 vdda vg1 0.4375u
XG1 vg1 vg1 srep 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Tuning gates a decade apart, each from a replica at K times the density
Ig2 vdda vg2b 43.75n
XG2 vg2b vg2b srep 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Ig3 vdda vg2c 4.375n
XG3 vg2c vg2c srep 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Ig4 vdda vg2d 0.4375n
XG4 vg2d vg2d srep 0 sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* gmp tuning gate, a PTAT step of 40 mV at 27 C below vg2 at the top of the range
Bg2p vg2p 0 V = v(vg1) - 0.04*(temper + 273.15)/300.15

* Differential input, one slow ramp for every device
Vd vd 0 pwl(0 -0.4 2m 0.4)
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5

* gmo at K = 1, 0.1, 0.01 and 0.001
X1 inp inn o1 vg1 vg1 vrefm vbp vdd1 0 cauvo_ota
X2 inp inn o2 vg1 vg2b vrefm vbp vdda 0 cauvo_ota
X3 inp inn o3 vg1 vg2c vrefm vbp vdda 0 cauvo_ota
X4 inp inn o4 vg1 vg2d vrefm vbp vdda 0 cauvo_ota

* gmp at its own tail bias
X5 inp inn o5 vg1 vg2p vrefm vbpl vdda 0 cauvo_gmp

* Outputs held at the common mode
Vo1 o1 cm 0
Vo2 o2 cm 0
Vo3 o3 cm 0
Vo4 o4 cm 0
Vo5 o5 cm 0

.control
set num_threads=1

* Operating point at zero input
op
print v(cm) v(x1.sca) v(x1.d1a) v(x1.sa) v(x1.iob) v(x4.sca) v(x4.d1a) v(x4.sa) v(x4.iob) v(x5.sca) v(x5.d1a) v(x5.sa)
let supply_ua = -i(vdd1)*1e6
print supply_ua

* Sweep the differential input
* A slow transient ramp stands in for a DC sweep, because the DC sweep falls back on gmin
* stepping at nearly every point in this simulator mode and runs for many minutes.
tran 2u 2m
linearize
let vdiff = v(vd)
setscale vdiff
wrdata linear_range.txt i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)

* Estimate each 10% gm drop for a quick look
let gm1 = deriv(i(vo1))
let gm2 = deriv(i(vo2))
let gm3 = deriv(i(vo3))
let gm4 = deriv(i(vo4))
let gm5 = deriv(i(vo5))
meas tran gm0_k1 find gm1 at=0
meas tran gm0_k01 find gm2 at=0
meas tran gm0_k001 find gm3 at=0
meas tran gm0_k0001 find gm4 at=0
meas tran gm0_gmp find gm5 at=0
let thr1 = 0.9*gm0_k1
let thr2 = 0.9*gm0_k01
let thr3 = 0.9*gm0_k001
let thr4 = 0.9*gm0_k0001
let thr5 = 0.9*gm0_gmp
meas tran edge1 when gm1=$&thr1 fall=1 from=0
meas tran edge2 when gm2=$&thr2 fall=1 from=0
meas tran edge3 when gm3=$&thr3 fall=1 from=0
meas tran edge4 when gm4=$&thr4 fall=1 from=0
meas tran edge5 when gm5=$&thr5 fall=1 from=0
let range_est_k1_mv = edge1*1e3
let range_est_k01_mv = edge2*1e3
let range_est_k001_mv = edge3*1e3
let range_est_k0001_mv = edge4*1e3
let range_est_gmp_mv = edge5*1e3
let gm0_k1_us = gm0_k1*1e6
let gm0_gmp_us = gm0_gmp*1e6
print gm0_k1_us gm0_gmp_us range_est_k1_mv range_est_k01_mv range_est_k001_mv range_est_k0001_mv range_est_gmp_mv
.endc

.end
