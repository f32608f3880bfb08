v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -400 0 0 {name=p1 lab=A}
C {opin.sym} -360 -360 2 0 {name=p2 lab=Y}
C {opin.sym} -360 -320 2 0 {name=p3 lab=Y_N}
C {iopin.sym} -360 -280 0 0 {name=p4 lab=VCC}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=VEE}
C {iopin.sym} -360 -200 0 0 {name=p6 lab=VCS}
C {iopin.sym} -360 -160 0 0 {name=p7 lab=VBB}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R_L1
w=2e-6
l=2.04e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=R_L2
w=2e-6
l=2.3e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -20 -240 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 220 -240 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 120 -110 0 0 {name=R_S1
w=2e-6
l=5.4e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R_S2
w=2e-6
l=11.6e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -120 -100 0 0 {name=Q_S
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -120 -240 0 0 {name=Q_C
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -20 0 0 {name=C_B
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 480 -320 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=R_F1
w=1e-6
l=7.1e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=R_F2
w=1e-6
l=7.1e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 780 -320 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 780 -180 0 0 {name=Q_D
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=R_D
w=1e-6
l=8.9e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -60 0 0 {name=C_D
l=1u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=NODE_C}
C {lab_pin.sym} 240 -430 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 240 -370 0 0 {name=l4 sig_type=std_logic lab=Y_U}
C {lab_pin.sym} 0 -270 0 0 {name=l5 sig_type=std_logic lab=NODE_C}
C {lab_pin.sym} -40 -240 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 -210 0 0 {name=l7 sig_type=std_logic lab=NODE_A}
C {lab_pin.sym} 0 -240 0 0 {name=l8 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 240 -270 0 0 {name=l9 sig_type=std_logic lab=Y_U}
C {lab_pin.sym} 200 -240 0 0 {name=l10 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 240 -210 0 0 {name=l11 sig_type=std_logic lab=NODE_A}
C {lab_pin.sym} 240 -240 0 0 {name=l12 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 120 -140 0 0 {name=l13 sig_type=std_logic lab=NODE_A}
C {lab_pin.sym} 120 -80 0 0 {name=l14 sig_type=std_logic lab=NODE_B}
C {lab_pin.sym} 120 -30 0 0 {name=l15 sig_type=std_logic lab=NODE_B}
C {lab_pin.sym} 120 30 0 0 {name=l16 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -100 -130 0 0 {name=l17 sig_type=std_logic lab=QS_C}
C {lab_pin.sym} -140 -100 0 0 {name=l18 sig_type=std_logic lab=NODE_A}
C {lab_pin.sym} -100 -70 0 0 {name=l19 sig_type=std_logic lab=NODE_B}
C {lab_pin.sym} -100 -100 0 0 {name=l20 sig_type=std_logic lab=VEE}
C {lab_pin.sym} -100 -270 0 0 {name=l21 sig_type=std_logic lab=NODE_C}
C {lab_pin.sym} -140 -240 0 0 {name=l22 sig_type=std_logic lab=VBB}
C {lab_pin.sym} -100 -210 0 0 {name=l23 sig_type=std_logic lab=QS_C}
C {lab_pin.sym} -100 -240 0 0 {name=l24 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 -50 0 0 {name=l25 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 260 -20 0 0 {name=l26 sig_type=std_logic lab=NODE_B}
C {lab_pin.sym} 300 10 0 0 {name=l27 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 300 -20 0 0 {name=l28 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 500 -350 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 460 -320 0 0 {name=l30 sig_type=std_logic lab=Y_U}
C {lab_pin.sym} 500 -290 0 0 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -320 0 0 {name=l32 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 500 -190 0 0 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -130 0 0 {name=l34 sig_type=std_logic lab=Y_SINK}
C {lab_pin.sym} 500 -90 0 0 {name=l35 sig_type=std_logic lab=Y_SINK}
C {lab_pin.sym} 500 -30 0 0 {name=l36 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 800 -350 0 0 {name=l37 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 760 -320 0 0 {name=l38 sig_type=std_logic lab=NODE_C}
C {lab_pin.sym} 800 -290 0 0 {name=l39 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 800 -320 0 0 {name=l40 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 800 -210 0 0 {name=l41 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 760 -180 0 0 {name=l42 sig_type=std_logic lab=NODE_A}
C {lab_pin.sym} 800 -150 0 0 {name=l43 sig_type=std_logic lab=QD_E}
C {lab_pin.sym} 800 -180 0 0 {name=l44 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 800 -90 0 0 {name=l45 sig_type=std_logic lab=QD_E}
C {lab_pin.sym} 800 -30 0 0 {name=l46 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 940 -90 0 0 {name=l47 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 900 -60 0 0 {name=l48 sig_type=std_logic lab=QD_E}
C {lab_pin.sym} 940 -30 0 0 {name=l49 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 940 -60 0 0 {name=l50 sig_type=std_logic lab=VEE}
T {Nodes A, B and C are labelled in the layout's top cell} -360 120 0 0 0.3 0.3 {}
T {R_L2 is longer than R_L1: node C also carries Q_S's current} -360 160 0 0 0.3 0.3 {}
