Cauvo tuning clamps of cauvo_bias and cauvo_tune

* Supplies, tune on its own source to read its current
vsupply vdd 0 {vdd}
vtune vddt 0 {vdd}
vctrl vctrl 0 0
xbias vbp vbpl vrefm vcm vpre vg1o vdd 0 cauvo_bias
xtune vctrl vg1o vg2 vg2c vbp vddt 0 cauvo_tune

* One M1 and one M2 unit at the mirror's drain voltages, to read K. Their source
* follows the replica source in cauvo_bias, where the mirror's common source sits at full current.
esource s02 0 xbias.sr 0 1
vdrain1 d1 0 0.4
vdrain2 d2 0 0.35
xm1 d1 vg1o s02 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0
xm2 d2 vg2 s02 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

.control
set num_threads=1

* Low end of the control range, K printed as a multiple of 1/3000
op
let step_mv = 1e3*(v(vg2) - v(vg1o))
let k_low_n = 3000*i(vdrain2)/i(vdrain1)
let cascode_low_mv = 1e3*(v(vg2c) - v(vg2))
let vlo_mv = 1e3*(v(xtune.vlo) - v(vg1o))
let tune_low_ua = -1e6*i(vtune)
print v(vg1o) v(vg2) v(vg2c) v(xtune.g1) v(xtune.vlo) v(xtune.s1) v(xtune.s2) v(xbias.sr)
print v(xtune.xa1) v(xtune.xb1) v(xtune.xa2) v(xtune.xb2) v(xtune.y) v(xtune.yd) v(xtune.t)
echo "step_mv = $&step_mv"
echo "vlo_mv = $&vlo_mv"
echo "k_low_n = $&k_low_n"
echo "cascode_low_mv = $&cascode_low_mv"
echo "tune_low_ua = $&tune_low_ua"

* High end
let supply = v(vdd)
set vmax = $&supply
alter vctrl dc=$vmax
op
let top_mv = 1e3*(op2.v(vg2) - op2.v(vg1o))
let k_top = op2.i(vdrain2)/op2.i(vdrain1)
let cascode_top_mv = 1e3*(op2.v(vg2c) - op2.v(vg2))
let tune_top_ua = -1e6*op2.i(vtune)
print op2.v(vg1o) op2.v(vg2) op2.v(vg2c) op2.v(xtune.y) op2.v(xtune.yd)
echo "top_mv = $&top_mv"
echo "k_top = $&k_top"
echo "cascode_top_mv = $&cascode_top_mv"
echo "tune_top_ua = $&tune_top_ua"

* Slope between the clamps, 80 mV in from each
dc vctrl 0 $vmax 0.005
let lower = op1.v(vg2) + 0.08
let upper = op2.v(vg2) - 0.08
meas dc vg2_lower find v(vg2) at=$&lower
meas dc vg2_upper find v(vg2) at=$&upper
let mid_slope = (vg2_upper - vg2_lower)/(upper - lower)
let follow_error_mv = 1e3*(vg2_upper - upper)
echo "mid_slope = $&mid_slope"
echo "follow_error_mv = $&follow_error_mv"
.endc

.end
