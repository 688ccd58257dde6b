* Amplitude-limiting transconductor gmp

.subckt cauvo_gmp_mirror iin iout vg1 vg2 vrefm vbp a s vdd vss

* Input and output devices
* One device each is a twentieth of the gmo mirror, so S sits near 0.20 V at the same vg1.
XM1 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 $ W/L 10 at Iss/40
XM2 iout vg2 s vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.175 pd=10.58 ps=15.87 $ matched to XM1

* Loop compensation
XCC iin s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ 0.2 pF, margin 60 deg at Iss/20 and least K

* Drive S from the mirror input, on the vbpl tail
XAMP vrefm iin a vbp vdd vss cauvo_mirror_amp

* Estimated wire loads
CW1 iin vss 5f $ estimated wire load of D1
CWS s vss 5f $ estimated wire load of S

.ends cauvo_gmp_mirror

.subckt cauvo_gmp inp inn out vg1 vg2 vrefm vbp vdd vss

* Tails, 7 units a side of the vbpl reference for Iss/40
XTA1 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA2 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA3 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA4 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA5 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA6 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA7 sa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB1 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB2 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB3 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB4 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB5 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB6 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB7 sb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degenerated input pair
XPA d1a inp sa vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.175 uA
XPB d1b inn sb vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.175 uA
XRS sa sb vss sky130_fd_pr__res_high_po W=0.35 L=20 $ 21 kohm at tt, light degeneration

* Tunable mirrors, amplifier output joined to the common source
XMA d1a out vg1 vg2 vrefm vbp sca sca vdd vss cauvo_gmp_mirror
XMB d1b iob vg1 vg2 vrefm vbp scb scb vdd vss cauvo_gmp_mirror

* Unity mirror for the inn side
XUD iob iob vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Vsg near vdd - vcm at 0.175 uA
XUO out iob vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XUD

* Estimated wire loads
CWA sa vss 5f $ estimated wire load of the inp tail
CWB sb vss 5f $ estimated wire load of the inn tail
CWU iob vss 5f $ estimated wire load of the unity mirror gate

.ends cauvo_gmp
