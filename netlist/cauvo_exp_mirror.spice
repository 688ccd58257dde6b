* Exponential current mirror

.subckt cauvo_exp_mirror iin iout vg1 vg2 vg2c vrefm vbp a s vdd vss

* Input device M1
* Eight units of W/L 24 put M1 near an inversion coefficient of 0.1 at Iss. L = 0.5 keeps the
* gate capacitance on S at a third of the L = 1 units, so the loop is about twice as fast.
XM1_1 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ shares source strips with M2
XM1_2 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_3 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_4 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_5 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_6 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_7 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_8 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Output device M2, matched to M1
XM2_1 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_2 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_3 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_4 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_5 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_6 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_7 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_8 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Cascode on M2
* Four units run at twice the density of M2, so with vg2c 0.2 V above vg2 M2 keeps about 0.15 V
* of Vds at every K and the output drain no longer couples into vg2.
XMC_1 iout vg2c m vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMC_2 iout vg2c m vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMC_3 iout vg2c m vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMC_4 iout vg2c m vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Loop compensation
XCC iin cz sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 $ 0.4 pF, sized with the real bias at Iss/20 and least K at ss_cold
XRZ cz s vss sky130_fd_pr__res_high_po W=0.35 L=10 $ 10 kohm zero

* Drive S from the mirror input
XAMP vrefm iin a vbp vdd vss cauvo_mirror_amp


.ends cauvo_exp_mirror
