Cauvo headroom of the mirrors over the control range

.include $ROOT/netlist/cauvo_vco.spice
.include $ROOT/netlist/cauvo_gmp.spice

* Supply, control pin and the running state
vsupply vdd 0 {vdd}
vunit unit 0 0
bcontrol control 0 v={vdd}*v(unit)
rcontrol control vctrl 1k
vsleep sleep 0 0
vpreset preset 0 0
xvco vctrl out_i out_q sleep preset vdd 0 cauvo_vco
cloadi out_i 0 0.2p
cloadq out_q 0 0.2p

* Least drain-source voltage of M1 and M2 in each OTA
bgmo1 gmo1 0 v=min(min(v(xvco.xgmo1.d1a)-v(xvco.xgmo1.sca), v(out_i)-v(xvco.xgmo1.sca)),
+ min(v(xvco.xgmo1.d1b)-v(xvco.xgmo1.scb), v(xvco.xgmo1.iob)-v(xvco.xgmo1.scb)))
bgmo2 gmo2 0 v=min(min(v(xvco.xgmo2.d1a)-v(xvco.xgmo2.sca), v(out_q)-v(xvco.xgmo2.sca)),
+ min(v(xvco.xgmo2.d1b)-v(xvco.xgmo2.scb), v(xvco.xgmo2.iob)-v(xvco.xgmo2.scb)))
bgmp gmp 0 v=min(min(v(xvco.xgmp.d1a)-v(xvco.xgmp.sca), v(out_i)-v(xvco.xgmp.sca)),
+ min(v(xvco.xgmp.d1b)-v(xvco.xgmp.scb), v(xvco.xgmp.iob)-v(xvco.xgmp.scb)))

* Margin over 4 UT, and the tuning step
bleast least 0 v=min(min(v(gmo1), v(gmo2)), v(gmp)) - 4*8.617333e-5*(temper+273.15)
btune tune 0 v=v(xvco.vg2)-v(xvco.vg1o)

.control
set num_threads=1

* Operating points at both ends
alter vunit dc=0
op
let low = v(least)
print v(gmo1) v(gmo2) v(gmp)
alter vunit dc=1
op
let high = v(least)
print v(gmo1) v(gmo2) v(gmp)
let vds_margin_low_mv = 1e3*op1.low
let vds_margin_high_mv = 1e3*op2.high
print vds_margin_low_mv vds_margin_high_mv

* Sweep the control pin from 0 to vdd
dc vunit 0 1 0.025
let count = length(v(tune))
let steps = v(tune)[1,count-1] - v(tune)[0,count-2]
let reversals = 0
let index = 0
while index < count - 1
  if steps[index] < -1e-4
    let reversals = reversals + 1
  end
  let index = index + 1
end
let tuning_reversals = reversals
let supply_max_ua = -1e6*vecmin(i(vsupply))
print tuning_reversals supply_max_ua
.endc
.end
