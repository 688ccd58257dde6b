Mirror loop gain by Tian's method

.include $ROOT/netlist/cauvo_exp_mirror.spice
.include $ROOT/netlist/cauvo_gmp.spice

* Supply after the header drop
Vdda vdda 0 {vdd - 0.02}

* Control pins at both ends of the range
Vlow clow 0 0
Vhigh chigh 0 {vdd}

* gmo half-circuit
* The input current comes through a tail and an input device as in the OTA. Only the tail's
* reference is a bench source.
.subckt gmo_point vdd a s vg1 vg2 vg2c vrefm vbp vcm iin=3.5u
Iref ref 0 {iin/7}
XREF ref ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN d1 vcm tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMIR d1 out vg1 vg2 vg2c vrefm vbp a s vdd 0 cauvo_exp_mirror
XU out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gmo_point

* gmp half-circuit, its input through the loss device
.subckt gmp_point vdd a s vg1 vg2 vg2c vrefm vbp vcm iin=0.33u
XB vbp vbpm vdd 0 cauvo_gmp_bias
Iref ref 0 {iin}
XREF ref ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT tail ref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN d1 vcm tail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XMIR d1 out vg1 vg2 vg2c vrefm vbpm a s vdd 0 cauvo_gmp_mirror
XU out out vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gmp_point

* Each point has its own bias and tuning blocks, so no loop moves another
* gmo at Iss/20 and Iss, least and greatest K, then Iss/2 at K = 1
XB1 vbp1 vbpl1 vrefm1 vcm1 vpre1 vg11 vdda 0 cauvo_bias
XT1 clow vg11 vg21 vg2c1 vbp1 vdda 0 cauvo_tune
X1 vdda a1 s1 vg11 vg21 vg2c1 vrefm1 vbp1 vcm1 gmo_point iin=0.35u
XB2 vbp2 vbpl2 vrefm2 vcm2 vpre2 vg12 vdda 0 cauvo_bias
XT2 chigh vg12 vg22 vg2c2 vbp2 vdda 0 cauvo_tune
X2 vdda a2 s2 vg12 vg22 vg2c2 vrefm2 vbp2 vcm2 gmo_point iin=0.35u
XB3 vbp3 vbpl3 vrefm3 vcm3 vpre3 vg13 vdda 0 cauvo_bias
XT3 clow vg13 vg23 vg2c3 vbp3 vdda 0 cauvo_tune
X3 vdda a3 s3 vg13 vg23 vg2c3 vrefm3 vbp3 vcm3 gmo_point iin=7u
XB4 vbp4 vbpl4 vrefm4 vcm4 vpre4 vg14 vdda 0 cauvo_bias
XT4 chigh vg14 vg24 vg2c4 vbp4 vdda 0 cauvo_tune
X4 vdda a4 s4 vg14 vg24 vg2c4 vrefm4 vbp4 vcm4 gmo_point iin=7u
XB5 vbp5 vbpl5 vrefm5 vcm5 vpre5 vg15 vdda 0 cauvo_bias
XT5 chigh vg15 vg25 vg2c5 vbp5 vdda 0 cauvo_tune
X5 vdda a5 s5 vg15 vg25 vg2c5 vrefm5 vbp5 vcm5 gmo_point iin=3.5u

* gmp at a tenth and twice its resting input, least and greatest K
XB6 vbp6 vbpl6 vrefm6 vcm6 vpre6 vg16 vdda 0 cauvo_bias
XT6 clow vg16 vg26 vg2c6 vbp6 vdda 0 cauvo_tune
X6 vdda a6 s6 vg16 vg26 vg2c6 vrefm6 vbp6 vcm6 gmp_point iin=33n
XB7 vbp7 vbpl7 vrefm7 vcm7 vpre7 vg17 vdda 0 cauvo_bias
XT7 chigh vg17 vg27 vg2c7 vbp7 vdda 0 cauvo_tune
X7 vdda a7 s7 vg17 vg27 vg2c7 vrefm7 vbp7 vcm7 gmp_point iin=33n
XB8 vbp8 vbpl8 vrefm8 vcm8 vpre8 vg18 vdda 0 cauvo_bias
XT8 clow vg18 vg28 vg2c8 vbp8 vdda 0 cauvo_tune
X8 vdda a8 s8 vg18 vg28 vg2c8 vrefm8 vbp8 vcm8 gmp_point iin=0.66u
XB9 vbp9 vbpl9 vrefm9 vcm9 vpre9 vg19 vdda 0 cauvo_bias
XT9 chigh vg19 vg29 vg2c9 vbp9 vdda 0 cauvo_tune
X9 vdda a9 s9 vg19 vg29 vg2c9 vrefm9 vbp9 vcm9 gmp_point iin=0.66u

* Break each loop between the amplifier output a and the common source s
Vi1 a1 s1 dc 0 ac 1
Ii1 0 s1 dc 0 ac 0
Vi2 a2 s2 dc 0 ac 1
Ii2 0 s2 dc 0 ac 0
Vi3 a3 s3 dc 0 ac 1
Ii3 0 s3 dc 0 ac 0
Vi4 a4 s4 dc 0 ac 1
Ii4 0 s4 dc 0 ac 0
Vi5 a5 s5 dc 0 ac 1
Ii5 0 s5 dc 0 ac 0
Vi6 a6 s6 dc 0 ac 1
Ii6 0 s6 dc 0 ac 0
Vi7 a7 s7 dc 0 ac 1
Ii7 0 s7 dc 0 ac 0
Vi8 a8 s8 dc 0 ac 1
Ii8 0 s8 dc 0 ac 0
Vi9 a9 s9 dc 0 ac 1
Ii9 0 s9 dc 0 ac 0

.control
set num_threads=1

* Check the operating points
op
print v(vg11) v(vg21) v(vg12) v(vg22) v(vg2c2) v(vrefm2) v(vcm2)
print v(s1) v(x1.d1) v(s3) v(x3.d1) v(s4) v(x4.d1) v(x4.xmir.m) v(s6) v(s9) v(x9.d1)

* Inject voltage
ac dec 40 1k 10g
let tv1 = -v(a1)/v(s1)
let tv2 = -v(a2)/v(s2)
let tv3 = -v(a3)/v(s3)
let tv4 = -v(a4)/v(s4)
let tv5 = -v(a5)/v(s5)
let tv6 = -v(a6)/v(s6)
let tv7 = -v(a7)/v(s7)
let tv8 = -v(a8)/v(s8)
let tv9 = -v(a9)/v(s9)

* Inject current
alter vi1 ac = 0
alter ii1 ac = 1
alter vi2 ac = 0
alter ii2 ac = 1
alter vi3 ac = 0
alter ii3 ac = 1
alter vi4 ac = 0
alter ii4 ac = 1
alter vi5 ac = 0
alter ii5 ac = 1
alter vi6 ac = 0
alter ii6 ac = 1
alter vi7 ac = 0
alter ii7 ac = 1
alter vi8 ac = 0
alter ii8 ac = 1
alter vi9 ac = 0
alter ii9 ac = 1
ac dec 40 1k 10g

* Combine both runs into the loop gain and find each crossover
* T = (Tv Ti - 1)/(Tv + Ti + 2) holds for a bilateral loop with loading on both sides.
let pm = vector(9)
let fu = vector(9)
let j = 1
repeat 9
  let ti = -i(vi$&j)/(i(vi$&j) + 1)
  let tv = ac1.tv$&j
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = cph(tl)
  meas ac fcross when tmag=1 fall=1
  meas ac phcross find tph at=$&fcross
  let pm[j-1] = 180 + phcross*180/pi
  let fu[j-1] = fcross
  let pmj = 180 + phcross*180/pi
  let fmhz = fcross/1e6
  echo point $&j crossover $&fmhz MHz margin $&pmj deg
  let j = j + 1
end

* Report the worst margins, grouped by input current
let lows = vector(4)
let lows[0] = pm[0]
let lows[1] = pm[1]
let lows[2] = pm[5]
let lows[3] = pm[6]
let highs = vector(4)
let highs[0] = pm[2]
let highs[1] = pm[3]
let highs[2] = pm[7]
let highs[3] = pm[8]
let margin_low_current_deg = vecmin(lows)
let margin_high_current_deg = vecmin(highs)
let ugf_mid_mhz = fu[4]/1e6
print margin_low_current_deg margin_high_current_deg ugf_mid_mhz
.endc

.end
