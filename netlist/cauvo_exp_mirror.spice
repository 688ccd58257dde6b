* Exponential current mirror

.subckt cauvo_exp_mirror iin iout vg1 vg2 vrefm vbp a s vdd vss

* Input device M1
* Eight units give W/L 192, an inversion coefficient near 0.1 at Iss. The units share source
* strips with M2 in the common-centroid row, so as and ps count two strips a unit.
XM1_1 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_2 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_3 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_4 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_5 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_6 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_7 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM1_8 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Output device M2, matched to M1
XM2_1 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_2 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_3 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_4 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_5 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_6 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_7 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2_8 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* Loop compensation
* Cc is about the gate capacitance on S, so its zero cancels the pole of S at every current.
XCC iin s sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 $ 0.58 pF, margin 62 deg at Iss and least K

* Drive S from the mirror input
XAMP vrefm iin a vbp vdd vss cauvo_mirror_amp

* Estimated wire loads
CW1 iin vss 10f $ estimated wire load of D1
CWS s vss 20f $ estimated wire load of the shared source row

.ends cauvo_exp_mirror
