v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -120 0 -80 0 {}
L 4 80 0 120 0 {}
L 4 -40 -120 -40 -80 {}
L 4 40 -120 40 -80 {}
L 4 -40 80 -40 120 {}
L 4 40 80 40 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A dir=in sim_pinnumber=1}
B 5 -42.5 117.5 -37.5 122.5 {name=VGND dir=inout sim_pinnumber=2}
B 5 37.5 117.5 42.5 122.5 {name=VNB dir=inout sim_pinnumber=3}
B 5 37.5 -122.5 42.5 -117.5 {name=VPB dir=inout sim_pinnumber=4}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VPWR dir=inout sim_pinnumber=5}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out sim_pinnumber=6}
T {A} -75 -6 0 0 0.2 0.2 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
T {VPWR} -36 -76 0 0 0.2 0.2 {}
T {VPB} 44 -76 0 0 0.2 0.2 {}
T {VGND} -36 60 0 0 0.2 0.2 {}
T {VNB} 44 60 0 0 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.3 0.3 {}
T {@name} -80 85 0 0 0.25 0.25 {}
T {CLKB drv} -70 30 0 0 0.15 0.15 {}
