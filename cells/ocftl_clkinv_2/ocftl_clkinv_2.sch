v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocftl_clkinv_2: static CLKB driver, Y = !A} 40 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -600 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 60 -570 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 60 -540 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 60 -510 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 60 -480 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 60 -450 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=P1
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 280 -500 0 0 {name=l_P1_0 lab=A}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_P1_1 lab=VPWR}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_P1_2 lab=Y}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l_P1_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=P2
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 480 -500 0 0 {name=l_P2_0 lab=A}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l_P2_1 lab=VPWR}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l_P2_2 lab=Y}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l_P2_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=N1
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 280 -360 0 0 {name=l_N1_0 lab=A}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l_N1_1 lab=Y}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l_N1_2 lab=VGND}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l_N1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -360 0 0 {name=N2
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 480 -360 0 0 {name=l_N2_0 lab=A}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l_N2_1 lab=Y}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l_N2_2 lab=VGND}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l_N2_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=P3
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 680 -500 0 0 {name=l_P3_0 lab=A}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l_P3_1 lab=VPWR}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l_P3_2 lab=Y}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l_P3_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -360 0 0 {name=N3
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 680 -360 0 0 {name=l_N3_0 lab=A}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l_N3_1 lab=Y}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l_N3_2 lab=VGND}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l_N3_3 lab=VNB}
