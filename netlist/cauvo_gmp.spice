* Amplitude-limiting conductance gmp with the designed loss

.subckt cauvo_gmp_mirror iin iout vg1 vg2 vg2c vrefm vbp a s vdd vss

* Input, output and cascode units
* Two units each carry the 0.65 uA of both pairs at about the density of gmo's M1.
XM1_1 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1_2 iin vg1 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_1 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2_2 m vg2 s vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMC iout vg2c m vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the density of M2, as in gmo

* Loop compensation
XCC iin cz sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 $ 60 deg at twice the resting input and least K
XRZ cz s vss sky130_fd_pr__res_high_po W=0.35 L=20

* Drive S from the mirror input, on the vbpm tail
XAMP vrefm iin a vbp vdd vss cauvo_mirror_amp

* Estimated wire loads
CW1 iin vss 4f $ estimated wire load of D1
CWS s vss 4f $ estimated wire load of S

.ends cauvo_gmp_mirror

.subckt cauvo_gmp_bias vbp vbpm vdd vss

* Five units share one vbp unit's 0.5 uA
XRB nr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbp unit, 0.5 uA
XRN nr nr vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS vbpm nr vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD_1 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units share 0.5 uA
XRD_2 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD_3 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD_4 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD_5 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cauvo_gmp_bias

.subckt cauvo_gmp inp inn out vg1 vg2 vg2c vrefm vbp vbpl vdd vss

* Mirror amplifier reference
XREF vbp vbpm vdd vss cauvo_gmp_bias

* Limiting pair tails, 7 vbpl units a side
XTA1 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA2 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA3 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA4 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA5 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA6 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA7 sa vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB1 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB2 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB3 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB4 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB5 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB6 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB7 sb vbpl vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Limiting pair
* Light degeneration keeps the knee near 2 n UT, so gmp compresses where the loss is still linear.
* Seven tail units put gmp near 1.35 times the loss. The mean of I sits at gmo2's offset, up to
* 20 mV off vcm under mismatch, which moves gmp off centre and takes about 2% of gm from the net,
* so six units let mismatch samples at ss_cold die at both ends of the range.
XPA d1a inp sa vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.175 uA
XPB d1b inn sb vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP sa sb vss sky130_fd_pr__res_high_po W=0.35 L=20 $ 21 kohm

* Loss pair tails, one vbp unit a side
XLTA la vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLTB lb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Loss pair, inputs crossed so its current opposes gmp
* Degeneration near 5, as in gmo, keeps the loss linear over the whole swing.
XLA d1a inn la vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16 $ weak inversion at 0.5 uA
XLB d1b inp lb vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
XRL1 la l1 vss sky130_fd_pr__res_high_po W=0.35 L=115
XRL2 l1 l2 vss sky130_fd_pr__res_high_po W=0.35 L=115
XRL3 l2 l3 vss sky130_fd_pr__res_high_po W=0.35 L=115
XRL4 l3 lb vss sky130_fd_pr__res_high_po W=0.35 L=115 $ 460 kohm in four pieces

* Shared mirrors
XMA d1a out vg1 vg2 vg2c vrefm vbpm sca sca vdd vss cauvo_gmp_mirror
XMB d1b iob vg1 vg2 vg2c vrefm vbpm scb scb vdd vss cauvo_gmp_mirror

* Unity mirror for the inn side
XUD iob iob vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.65 uA at K = 1
XUO out iob vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XUD

* Estimated wire loads
CWA sa vss 3f $ estimated wire load of the gmp tails
CWB sb vss 3f
CWL la vss 3f $ estimated wire load of the loss tails
CWM lb vss 3f
CWU iob vss 3f $ estimated wire load of the unity mirror gate

.ends cauvo_gmp
