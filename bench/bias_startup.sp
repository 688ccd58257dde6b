Cauvo bias start-up

.subckt startup_load vdda vbp vbpl vg1o vg2 vg2c vrefm vcm i q tail vss
* OTA tails, 170 reference units as fingers of the unit width
xt1 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=68 L=2 nf=34 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xt2 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=68 L=2 nf=34 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xt3 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=68 L=2 nf=34 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xt4 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=68 L=2 nf=34 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xt5 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=68 L=2 nf=34 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

* gmp tails of both halves, stacks of vbp units drawn as long fingers
xtl vss vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=14 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xtm vss vbp vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=8 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

* M1, M2 and cascode gates of the 36 units each, in four groups of 8 and one of 4
vs02 s02 vss 0.2
vs035 s035 vss 0.35
xm1a s02 vg1o s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm1b s02 vg1o s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm1c s02 vg1o s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm1d s02 vg1o s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm1e s02 vg1o s02 vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm2a s02 vg2 s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm2b s02 vg2 s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm2c s02 vg2 s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm2d s02 vg2 s02 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm2e s02 vg2 s02 vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xmca s035 vg2c s035 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xmcb s035 vg2c s035 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xmcc s035 vg2c s035 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xmcd s035 vg2c s035 vss sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xmce s035 vg2c s035 vss sky130_fd_pr__nfet_01v8 W=48 L=0.5 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

* Amplifier inputs on vrefm and OTA inputs on vcm
xar vdda vrefm vdda vdda sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xac vdda vcm vdda vdda sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

* Integrating nodes, Cint and parasitics
xci i vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xcq q vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
.ends

* Gated bias with its loads, preset held as in the wake state
.subckt startup_copy vdd sleep preset tail vss
xp sleep preset i q vcm vpre vbp vdda vdd vss cauvo_power
xb vbp vbpl vrefm vcm vpre vg1o vdda vss cauvo_bias
xt vctrl vg1o vg2 vg2c vbp vdda vss cauvo_tune
rctl vdd vctrl 100k
cctl vctrl vss 1p
xl vdda vbp vbpl vg1o vg2 vg2c vrefm vcm i q tail vss startup_load
.ends

* Copy a: sleep falls at 10 us
va vdd_a 0 {vdd}
vsa sleep_src_a 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rsa sleep_src_a sleep_a 1k
rpa vdd_a preset_a 1k
vla tail_a 0 0
xa vdd_a sleep_a preset_a tail_a 0 startup_copy

* Copy b: vdd ramps from 10 us to 110 us
vb vdd_b 0 pwl(0 0 10u 0 110u {vdd})
rsb sleep_b 0 1k
rpb vdd_b preset_b 1k
vlb tail_b 0 0
xb vdd_b sleep_b preset_b tail_b 0 startup_copy

* Copy c: started at 10 us, then pd pulse from 100 us to 101 us
vc vdd_c 0 {vdd}
vsc sleep_src_c 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 100u 0 100.001u {vdd} 101u {vdd} 101.001u 0)
rsc sleep_src_c sleep_c 1k
rpc vdd_c preset_c 1k
vlc tail_c 0 0
xc vdd_c sleep_c preset_c tail_c 0 startup_copy

.control
set num_threads=1
save v(sleep_a) v(sleep_c) v(vdd_a) v(xa.i) v(xa.q) v(xa.vpre) v(xa.vcm) i(vla) i(vlb) i(vlc)
tran 50n 200u

* Find the final currents
let last = length(time) - 1
let vhalf = v(vdd_a)[last] / 2
meas tran final_a avg i(vla) from=170u to=200u
meas tran final_b avg i(vlb) from=170u to=200u
meas tran final_c avg i(vlc) from=170u to=200u

* Mark the sleep edges
meas tran fall_a when v(sleep_a)=$&vhalf fall=1
meas tran fall_c when v(sleep_c)=$&vhalf fall=2

* Time the last exit from the 5% band. A current that never starts
* keeps the preset of 1 s, so it fails rather than passes.
let error_a = abs(i(vla) - final_a) / abs(final_a)
let error_b = abs(i(vlb) - final_b) / abs(final_b)
let error_c = abs(i(vlc) - final_c) / abs(final_c)
let settle_a = 1
let settle_b = 1
let settle_c = 1
meas tran settle_a when error_a=0.05 cross=last
meas tran settle_b when error_b=0.05 cross=last
meas tran settle_c when error_c=0.05 cross=last

* Reject a dead bias
let alive = (final_a gt 20u) & (final_b gt 20u) & (final_c gt 20u)
if alive = 0
  let settle_a = 1
  let settle_b = 1
  let settle_c = 1
end

let settle_us = (settle_a - fall_a) * 1e6
let ramp_settle_us = (settle_b - 110e-6) * 1e6
let pulse_settle_us = (settle_c - fall_c) * 1e6
let unit_current_ua = final_a / 170 * 1e6

* Time the preset nodes of copy a to 1% of their final values
meas tran final_i find v(xa.i) at=200u
meas tran final_q find v(xa.q) at=200u
let edge_i = final_i * 0.99
let edge_q = final_q * 0.99
let preset_i = 1
let preset_q = 1
meas tran preset_i when v(xa.i)=$&edge_i rise=last
meas tran preset_q when v(xa.q)=$&edge_q rise=last
let preset_settle_us = (max(preset_i, preset_q) - fall_a) * 1e6
echo "settle_us = $&settle_us"
echo "ramp_settle_us = $&ramp_settle_us"
echo "pulse_settle_us = $&pulse_settle_us"
echo "unit_current_ua = $&unit_current_ua"
echo "preset_settle_us = $&preset_settle_us"
.endc

.end
