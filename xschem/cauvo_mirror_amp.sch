v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror amplifier} 0 -420 0 0 0.5 0.5 {}
T {34 vbp units, 17 uA, covers Iin + Io at Iss and K = 1 with 20% to spare} 60 -330 0 0 0.2 0.2 {}
T {lvt pair near weak inversion, Vsg fits the 0.40 V input} 60 -170 0 0 0.2 0.2 {}
T {load stays saturated at the 0.20 V output} 60 30 0 0 0.2 0.2 {}
T {one vbp unit biases the sink} 560 -330 0 0 0.2 0.2 {}
T {14 units, 7 uA, so the output current is centred on Iin + Io = Iss} 560 60 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -240 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=vbp}
C {iopin.sym} -240 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT[33:0]
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=MP1
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=mir}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -140 0 0 {name=MP2
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 220 -140 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 260 -110 0 1 {name=l11 lab=out}
C {lab_pin.sym} 260 -140 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=mir}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=mir}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN2
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 260 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MB
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 520 -270 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MND
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MS[13:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 760 -30 0 1 {name=l29 lab=out}
C {lab_pin.sym} 720 0 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 760 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l32 lab=vss}
