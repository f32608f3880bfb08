v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
T {@symname} 0 -115 0 0 0.3 0.3 {}
T {@name} 40 85 0 0 0.3 0.3 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D dir=in sim_pinnumber=1}
L 4 -120 -60 -100 -60 {}
T {D} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D_N dir=in sim_pinnumber=2}
L 4 -120 -20 -100 -20 {}
T {D_N} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CLK dir=in sim_pinnumber=3}
L 4 -120 20 -100 20 {}
T {CLK} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CLK_N dir=in sim_pinnumber=4}
L 4 -120 60 -100 60 {}
T {CLK_N} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=Q dir=out sim_pinnumber=5}
L 4 100 -20 120 -20 {}
T {Q} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=Q_N dir=out sim_pinnumber=6}
L 4 100 20 120 20 {}
T {Q_N} 95 14 0 1 0.2 0.2 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VCC dir=inout sim_pinnumber=7}
L 4 -60 -100 -60 -80 {}
T {VCC} -56 -76 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VEE dir=inout sim_pinnumber=8}
L 4 -60 80 -60 100 {}
T {VEE} -56 64 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VCS dir=inout sim_pinnumber=9}
L 4 -20 80 -20 100 {}
T {VCS} -16 64 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=VBB dir=inout sim_pinnumber=10}
L 4 20 80 20 100 {}
T {VBB} 24 64 0 0 0.2 0.2 {}
