Mirror input step at Iss/20 and the least K

.include $ROOT/netlist/cauvo_exp_mirror.spice

* Supply after the header drop
Vdda vdda 0 {vdd - 0.02}

* Bench references
Ibias vbp 0 0.5u
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcm vcm 0 0.6
Vrefm vrefm 0 0.4
Vsrc srep 0 0.2
Ig1 vdda vg1 0.4375u
XG1 vg1 vg1 srep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Ig2 vdda vg2 21.875p
XG2 vg2 vg2 srep 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Vc vg2c vg2 0.2

* Input current of 0.35 uA through a tail and an input device, as in the OTA
Iref ref 0 50n
XREF ref ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 tail ref vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN d1 vcm tail vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Step of 10% of the input current, 1 ns edge
* The step is injected at D1 because the bench reference mirror is far slower than the loop.
Istep d1 0 pwl(0 0 1u 0 1.001u -35n)

* Mirror with its loop closed, output into a unity-mirror diode
XMIR d1 out vg1 vg2 vg2c vrefm vbp s s vdda 0 cauvo_exp_mirror
XU out out vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 0.2n 3u

* Measure the common-source response
meas tran s_before find v(s) at=0.99u
meas tran s_after find v(s) at=2.9u
meas tran s_min min v(s) from=1u to=2.9u
let step = s_before - s_after
let overshoot_pct = 100*(s_after - s_min)/step
let band = 0.02*abs(step)
let outside = abs(v(s) - s_after) - band
meas tran t_settle when outside=0 cross=last
let settle_ns = (t_settle - 1.001u)*1e9
let step_mv = step*1e3
print step_mv overshoot_pct settle_ns
.endc

.end
