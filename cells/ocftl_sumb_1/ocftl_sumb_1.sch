v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocftl_sumb_1: EE-FTL sum, SUM_N = !((A|B|C)&K_N | A&B&C) in evaluate, 0 in reset (CLK = 1)} 40 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -570 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 60 -540 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 60 -510 0 0 {name=p4 lab=K_N}
C {devices/ipin.sym} 60 -480 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} 60 -450 0 0 {name=p6 lab=CLKB}
C {devices/iopin.sym} 60 -420 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} 60 -390 0 0 {name=p8 lab=VNB}
C {devices/iopin.sym} 60 -360 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} 60 -330 0 0 {name=p10 lab=VPWR}
C {devices/opin.sym} 60 -300 0 0 {name=p11 lab=SUM_N}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=T1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 280 -500 0 0 {name=l_T1_0 lab=CLK}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_T1_1 lab=VPWR}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_T1_2 lab=P}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l_T1_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=T3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 280 -380 0 0 {name=l_T3_0 lab=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l_T3_1 lab=P}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l_T3_2 lab=SUM_N}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l_T3_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=T2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 580 -500 0 0 {name=l_T2_0 lab=SUM_N}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l_T2_1 lab=CLKB}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l_T2_2 lab=X}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l_T2_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=T4
L=0.15
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l_T4_0 lab=CLK}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l_T4_1 lab=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l_T4_2 lab=VGND}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l_T4_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=T6
L=0.15
W=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l_T6_0 lab=CLK}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l_T6_1 lab=SUM_N}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l_T6_2 lab=VGND}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l_T6_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=MK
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
C {devices/lab_pin.sym} 580 -240 0 0 {name=l_MK_0 lab=K_N}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MK_1 lab=SUM_N}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l_MK_2 lab=M}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l_MK_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MA1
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
C {devices/lab_pin.sym} 580 -120 0 0 {name=l_MA1_0 lab=A}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l_MA1_1 lab=M}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l_MA1_2 lab=VGND}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l_MA1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MB1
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
C {devices/lab_pin.sym} 880 -120 0 0 {name=l_MB1_0 lab=B}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l_MB1_1 lab=M}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l_MB1_2 lab=VGND}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l_MB1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MC1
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
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l_MC1_0 lab=C}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l_MC1_1 lab=M}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l_MC1_2 lab=VGND}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l_MC1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -360 0 0 {name=MA2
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
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l_MA2_0 lab=A}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l_MA2_1 lab=SUM_N}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l_MA2_2 lab=S1}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l_MA2_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l_MB2_0 lab=B}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l_MB2_1 lab=S1}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l_MB2_2 lab=S2}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l_MB2_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MC2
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
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l_MC2_0 lab=C}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l_MC2_1 lab=S2}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l_MC2_2 lab=VGND}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l_MC2_3 lab=VNB}
