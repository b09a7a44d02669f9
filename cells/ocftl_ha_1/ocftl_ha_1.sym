v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -40 -140 -40 -100 {}
L 4 40 -140 40 -100 {}
L 4 -40 100 -40 140 {}
L 4 40 100 40 140 {}
L 4 -120 -80 -80 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=A dir=in sim_pinnumber=1}
T {A} -75 -86 0 0 0.2 0.2 {}
L 4 -120 -50 -80 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=B dir=in sim_pinnumber=2}
T {B} -75 -56 0 0 0.2 0.2 {}
L 4 -120 -20 -80 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK dir=in sim_pinnumber=3}
T {CLK} -75 -26 0 0 0.2 0.2 {}
L 4 -120 10 -80 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CLKB dir=in sim_pinnumber=4}
T {CLKB} -75 4 0 0 0.2 0.2 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VGND dir=inout sim_pinnumber=5}
T {VGND} -36 80 0 0 0.2 0.2 {}
B 5 37.5 137.5 42.5 142.5 {name=VNB dir=inout sim_pinnumber=6}
T {VNB} 44 80 0 0 0.2 0.2 {}
B 5 37.5 -142.5 42.5 -137.5 {name=VPB dir=inout sim_pinnumber=7}
T {VPB} 44 -96 0 0 0.2 0.2 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VPWR dir=inout sim_pinnumber=8}
T {VPWR} -36 -96 0 0 0.2 0.2 {}
L 4 80 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=COUT dir=out sim_pinnumber=9}
T {COUT} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=SUM dir=out sim_pinnumber=10}
T {SUM} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.25 0.25 {}
T {EE-FTL} -30 70 0 0 0.15 0.15 {}
