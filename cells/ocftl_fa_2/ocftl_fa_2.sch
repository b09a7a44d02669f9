v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocftl_fa_2: EE-FTL full adder of twice the output drive, COUT = maj(A,B,CIN), SUM = A^B^CIN in evaluate, both 1 in reset (CLK = 1)} 40 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -570 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 60 -540 0 0 {name=p3 lab=CIN}
C {devices/ipin.sym} 60 -510 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} 60 -480 0 0 {name=p5 lab=CLKB}
C {devices/iopin.sym} 60 -450 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} 60 -420 0 0 {name=p7 lab=VNB}
C {devices/iopin.sym} 60 -390 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} 60 -360 0 0 {name=p9 lab=VPWR}
C {devices/opin.sym} 60 -330 0 0 {name=p10 lab=COUT}
C {devices/opin.sym} 60 -300 0 0 {name=p11 lab=SUM}
T {carry stage, output COUT_N} 280 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=T1C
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
C {devices/lab_pin.sym} 280 -500 0 0 {name=l_T1C_0 lab=CLK}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_T1C_1 lab=VPWR}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_T1C_2 lab=PC}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l_T1C_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=T3C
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
C {devices/lab_pin.sym} 280 -380 0 0 {name=l_T3C_0 lab=XC}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l_T3C_1 lab=PC}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l_T3C_2 lab=COUT_N}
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
C {devices/lab_pin.sym} 580 -500 0 0 {name=l_T2C_0 lab=COUT_N}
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l_T6C_1 lab=COUT_N}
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MA1_1 lab=COUT_N}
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MC1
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
C {devices/lab_pin.sym} 880 -240 0 0 {name=l_MC1_0 lab=CIN}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l_MC1_1 lab=COUT_N}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l_MC1_2 lab=N2}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l_MC1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=MA2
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
C {devices/lab_pin.sym} 880 -120 0 0 {name=l_MA2_0 lab=A}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l_MA2_1 lab=N2}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l_MA2_2 lab=VGND}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l_MA2_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l_MB2_0 lab=B}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l_MB2_1 lab=N2}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l_MB2_2 lab=VGND}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l_MB2_3 lab=VNB}
T {sum stage, output SUM_N} 1480 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=T1S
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
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l_T1S_0 lab=CLK}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l_T1S_1 lab=VPWR}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l_T1S_2 lab=PS}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l_T1S_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -380 0 0 {name=T3S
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
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l_T3S_0 lab=XS}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l_T3S_1 lab=PS}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l_T3S_2 lab=SUM_N}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l_T3S_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=T2S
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
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l_T2S_0 lab=SUM_N}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l_T2S_1 lab=CLKB}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l_T2S_2 lab=XS}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l_T2S_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 0 0 {name=T4S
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
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l_T4S_0 lab=CLK}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l_T4S_1 lab=XS}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l_T4S_2 lab=VGND}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l_T4S_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=T6S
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
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l_T6S_0 lab=CLK}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l_T6S_1 lab=SUM_N}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l_T6S_2 lab=VGND}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l_T6S_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=MK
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
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l_MK_0 lab=COUT_N}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l_MK_1 lab=SUM_N}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l_MK_2 lab=M}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l_MK_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=MA3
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
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l_MA3_0 lab=A}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l_MA3_1 lab=M}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l_MA3_2 lab=VGND}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l_MA3_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -120 0 0 {name=MB3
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
C {devices/lab_pin.sym} 2080 -120 0 0 {name=l_MB3_0 lab=B}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l_MB3_1 lab=M}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l_MB3_2 lab=VGND}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l_MB3_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -120 0 0 {name=MC3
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
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l_MC3_0 lab=CIN}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l_MC3_1 lab=M}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l_MC3_2 lab=VGND}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l_MC3_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -360 0 0 {name=MA4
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
C {devices/lab_pin.sym} 2680 -360 0 0 {name=l_MA4_0 lab=A}
C {devices/lab_pin.sym} 2720 -390 0 1 {name=l_MA4_1 lab=SUM_N}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l_MA4_2 lab=S1}
C {devices/lab_pin.sym} 2720 -360 0 1 {name=l_MA4_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -240 0 0 {name=MB4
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
C {devices/lab_pin.sym} 2680 -240 0 0 {name=l_MB4_0 lab=B}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l_MB4_1 lab=S1}
C {devices/lab_pin.sym} 2720 -210 0 1 {name=l_MB4_2 lab=S2}
C {devices/lab_pin.sym} 2720 -240 0 1 {name=l_MB4_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -120 0 0 {name=MC4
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
C {devices/lab_pin.sym} 2680 -120 0 0 {name=l_MC4_0 lab=CIN}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l_MC4_1 lab=S2}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l_MC4_2 lab=VGND}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l_MC4_3 lab=VNB}
T {output inverters, two fingers each} 3080 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -500 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 3080 -500 0 0 {name=l_MPC1_0 lab=COUT_N}
C {devices/lab_pin.sym} 3120 -530 0 1 {name=l_MPC1_1 lab=VPWR}
C {devices/lab_pin.sym} 3120 -470 0 1 {name=l_MPC1_2 lab=COUT}
C {devices/lab_pin.sym} 3120 -500 0 1 {name=l_MPC1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -380 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 3080 -380 0 0 {name=l_MNC1_0 lab=COUT_N}
C {devices/lab_pin.sym} 3120 -410 0 1 {name=l_MNC1_1 lab=COUT}
C {devices/lab_pin.sym} 3120 -350 0 1 {name=l_MNC1_2 lab=VGND}
C {devices/lab_pin.sym} 3120 -380 0 1 {name=l_MNC1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l_MPC2_0 lab=COUT_N}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l_MPC2_1 lab=VPWR}
C {devices/lab_pin.sym} 3420 -470 0 1 {name=l_MPC2_2 lab=COUT}
C {devices/lab_pin.sym} 3420 -500 0 1 {name=l_MPC2_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -380 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 3380 -380 0 0 {name=l_MNC2_0 lab=COUT_N}
C {devices/lab_pin.sym} 3420 -410 0 1 {name=l_MNC2_1 lab=COUT}
C {devices/lab_pin.sym} 3420 -350 0 1 {name=l_MNC2_2 lab=VGND}
C {devices/lab_pin.sym} 3420 -380 0 1 {name=l_MNC2_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -500 0 0 {name=MPS1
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
C {devices/lab_pin.sym} 3680 -500 0 0 {name=l_MPS1_0 lab=SUM_N}
C {devices/lab_pin.sym} 3720 -530 0 1 {name=l_MPS1_1 lab=VPWR}
C {devices/lab_pin.sym} 3720 -470 0 1 {name=l_MPS1_2 lab=SUM}
C {devices/lab_pin.sym} 3720 -500 0 1 {name=l_MPS1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -380 0 0 {name=MNS1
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
C {devices/lab_pin.sym} 3680 -380 0 0 {name=l_MNS1_0 lab=SUM_N}
C {devices/lab_pin.sym} 3720 -410 0 1 {name=l_MNS1_1 lab=SUM}
C {devices/lab_pin.sym} 3720 -350 0 1 {name=l_MNS1_2 lab=VGND}
C {devices/lab_pin.sym} 3720 -380 0 1 {name=l_MNS1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -500 0 0 {name=MPS2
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
C {devices/lab_pin.sym} 3980 -500 0 0 {name=l_MPS2_0 lab=SUM_N}
C {devices/lab_pin.sym} 4020 -530 0 1 {name=l_MPS2_1 lab=VPWR}
C {devices/lab_pin.sym} 4020 -470 0 1 {name=l_MPS2_2 lab=SUM}
C {devices/lab_pin.sym} 4020 -500 0 1 {name=l_MPS2_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -380 0 0 {name=MNS2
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
C {devices/lab_pin.sym} 3980 -380 0 0 {name=l_MNS2_0 lab=SUM_N}
C {devices/lab_pin.sym} 4020 -410 0 1 {name=l_MNS2_1 lab=SUM}
C {devices/lab_pin.sym} 4020 -350 0 1 {name=l_MNS2_2 lab=VGND}
C {devices/lab_pin.sym} 4020 -380 0 1 {name=l_MNS2_3 lab=VNB}
