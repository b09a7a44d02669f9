v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocftl_ha_1: EE-FTL half adder, COUT = A&B, SUM = A^B in evaluate, both 1 in reset (CLK = 1)} 40 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -570 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 60 -540 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 60 -510 0 0 {name=p4 lab=CLKB}
C {devices/iopin.sym} 60 -480 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} 60 -450 0 0 {name=p6 lab=VNB}
C {devices/iopin.sym} 60 -420 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} 60 -390 0 0 {name=p8 lab=VPWR}
C {devices/opin.sym} 60 -360 0 0 {name=p9 lab=COUT}
C {devices/opin.sym} 60 -330 0 0 {name=p10 lab=SUM}
T {carry stage, output K_N = !(A&B)} 280 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=T1C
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
C {devices/lab_pin.sym} 280 -500 0 0 {name=l_T1C_0 lab=CLK}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_T1C_1 lab=VPWR}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_T1C_2 lab=PC}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l_T1C_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=T3C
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
C {devices/lab_pin.sym} 280 -380 0 0 {name=l_T3C_0 lab=XC}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l_T3C_1 lab=PC}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l_T3C_2 lab=K_N}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l_T3C_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=T2C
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
C {devices/lab_pin.sym} 580 -500 0 0 {name=l_T2C_0 lab=K_N}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l_T2C_1 lab=CLKB}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l_T2C_2 lab=XC}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l_T2C_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=T4C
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
C {devices/lab_pin.sym} 580 -380 0 0 {name=l_T4C_0 lab=CLK}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l_T4C_1 lab=XC}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l_T4C_2 lab=VGND}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l_T4C_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=T6C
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
C {devices/lab_pin.sym} 280 -240 0 0 {name=l_T6C_0 lab=CLK}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l_T6C_1 lab=K_N}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l_T6C_2 lab=VGND}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l_T6C_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=MA1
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
C {devices/lab_pin.sym} 580 -240 0 0 {name=l_MA1_0 lab=A}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MA1_1 lab=K_N}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l_MA1_2 lab=N1}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l_MA1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MB1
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
C {devices/lab_pin.sym} 580 -120 0 0 {name=l_MB1_0 lab=B}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l_MB1_1 lab=N1}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l_MB1_2 lab=VGND}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l_MB1_3 lab=VNB}
T {sum stage, output SUM_N = !((A|B)&K_N)} 1180 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=T1S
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
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l_T1S_0 lab=CLK}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l_T1S_1 lab=VPWR}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l_T1S_2 lab=PS}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l_T1S_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=T3S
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
C {devices/lab_pin.sym} 1180 -380 0 0 {name=l_T3S_0 lab=XS}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l_T3S_1 lab=PS}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l_T3S_2 lab=SUM_N}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l_T3S_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=T2S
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
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l_T2S_0 lab=SUM_N}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l_T2S_1 lab=CLKB}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l_T2S_2 lab=XS}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l_T2S_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=T4S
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
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l_T4S_0 lab=CLK}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l_T4S_1 lab=XS}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l_T4S_2 lab=VGND}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l_T4S_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=T6S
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
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l_T6S_0 lab=CLK}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l_T6S_1 lab=SUM_N}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l_T6S_2 lab=VGND}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l_T6S_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MK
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
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l_MK_0 lab=K_N}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l_MK_1 lab=SUM_N}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l_MK_2 lab=M}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l_MK_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MA2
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
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l_MA2_0 lab=A}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l_MA2_1 lab=M}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l_MA2_2 lab=VGND}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l_MA2_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l_MB2_0 lab=B}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l_MB2_1 lab=M}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l_MB2_2 lab=VGND}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l_MB2_3 lab=VNB}
T {output inverters} 2080 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MPC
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
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l_MPC_0 lab=K_N}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l_MPC_1 lab=VPWR}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l_MPC_2 lab=COUT}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l_MPC_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -380 0 0 {name=MNC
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l_MNC_0 lab=K_N}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l_MNC_1 lab=COUT}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l_MNC_2 lab=VGND}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l_MNC_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=MPS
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
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l_MPS_0 lab=SUM_N}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l_MPS_1 lab=VPWR}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l_MPS_2 lab=SUM}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l_MPS_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -380 0 0 {name=MNS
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l_MNS_0 lab=SUM_N}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l_MNS_1 lab=SUM}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l_MNS_2 lab=VGND}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l_MNS_3 lab=VNB}
