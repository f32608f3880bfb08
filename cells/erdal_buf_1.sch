v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=A_N}
C {opin.sym} -360 -320 2 0 {name=p3 lab=Y}
C {opin.sym} -360 -280 2 0 {name=p4 lab=Y_N}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=VCC}
C {iopin.sym} -360 -200 0 0 {name=p6 lab=VEE}
C {iopin.sym} -360 -160 0 0 {name=p7 lab=VCS}
C {iopin.sym} -360 -120 0 0 {name=p8 lab=VBB}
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
l=2.04e-6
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
N 0 -240 20 -240 {lab=VEE}
C {lab_pin.sym} 20 -240 2 0 {name=l9 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 220 -240 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
N 240 -240 260 -240 {lab=VEE}
C {lab_pin.sym} 260 -240 2 0 {name=l10 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 120 -110 0 0 {name=R_SPLIT
w=2e-6
l=6.29e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
N 120 0 140 0 {lab=VEE}
C {lab_pin.sym} 140 0 2 0 {name=l11 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=R_E
w=2e-6
l=4.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 480 -320 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
N 500 -320 520 -320 {lab=VEE}
C {lab_pin.sym} 520 -320 2 0 {name=l12 sig_type=std_logic lab=VEE}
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
N 800 -320 820 -320 {lab=VEE}
C {lab_pin.sym} 820 -320 2 0 {name=l13 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 800 -160 0 0 {name=R_F3
w=1e-6
l=7.1e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=R_F4
w=1e-6
l=7.1e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
N 0 -430 0 -450 {lab=VCC}
C {lab_pin.sym} 0 -450 0 0 {name=l14 sig_type=std_logic lab=VCC}
N 240 -430 240 -450 {lab=VCC}
C {lab_pin.sym} 240 -450 0 0 {name=l15 sig_type=std_logic lab=VCC}
N 0 -370 0 -320 {lab=Y_N_U}
N 0 -320 0 -270 {lab=Y_N_U}
C {lab_pin.sym} 0 -320 0 0 {name=l16 sig_type=std_logic lab=Y_N_U}
N 240 -370 240 -320 {lab=Y_U}
N 240 -320 240 -270 {lab=Y_U}
C {lab_pin.sym} 240 -320 0 0 {name=l17 sig_type=std_logic lab=Y_U}
N -40 -240 -60 -240 {lab=A}
C {lab_pin.sym} -60 -240 0 0 {name=l18 sig_type=std_logic lab=A}
N 200 -240 180 -240 {lab=A_N}
C {lab_pin.sym} 180 -240 0 0 {name=l19 sig_type=std_logic lab=A_N}
N 0 -210 0 -160 {lab=EMITTER}
N 0 -160 120 -160 {lab=EMITTER}
N 240 -210 240 -160 {lab=EMITTER}
N 240 -160 120 -160 {lab=EMITTER}
N 120 -160 120 -140 {lab=EMITTER}
C {lab_pin.sym} 120 -160 0 0 {name=l20 sig_type=std_logic lab=EMITTER}
N 120 -80 120 -55 {lab=TAIL}
N 120 -55 120 -30 {lab=TAIL}
C {lab_pin.sym} 120 -55 0 0 {name=l21 sig_type=std_logic lab=TAIL}
N 80 0 60 0 {lab=VCS}
C {lab_pin.sym} 60 0 0 0 {name=l22 sig_type=std_logic lab=VCS}
N 120 30 120 50 {lab=TAIL_EMITTER}
N 120 50 120 70 {lab=TAIL_EMITTER}
C {lab_pin.sym} 120 50 0 0 {name=l23 sig_type=std_logic lab=TAIL_EMITTER}
N 120 130 120 150 {lab=VEE}
C {lab_pin.sym} 120 150 0 0 {name=l24 sig_type=std_logic lab=VEE}
T {R_E at least 1 um wide} -220 90 0 0 0.3 0.3 {}
N 500 -350 500 -370 {lab=VCC}
C {lab_pin.sym} 500 -370 0 0 {name=l25 sig_type=std_logic lab=VCC}
N 460 -320 440 -320 {lab=Y_U}
C {lab_pin.sym} 440 -320 0 0 {name=l26 sig_type=std_logic lab=Y_U}
N 500 -290 500 -240 {lab=Y}
N 500 -240 500 -190 {lab=Y}
C {lab_pin.sym} 500 -240 0 0 {name=l27 sig_type=std_logic lab=Y}
N 500 -130 500 -110 {lab=Y_SINK}
N 500 -110 500 -90 {lab=Y_SINK}
C {lab_pin.sym} 500 -110 0 0 {name=l28 sig_type=std_logic lab=Y_SINK}
N 500 -30 500 -10 {lab=VEE}
C {lab_pin.sym} 500 -10 0 0 {name=l29 sig_type=std_logic lab=VEE}
N 800 -350 800 -370 {lab=VCC}
C {lab_pin.sym} 800 -370 0 0 {name=l30 sig_type=std_logic lab=VCC}
N 760 -320 740 -320 {lab=Y_N_U}
C {lab_pin.sym} 740 -320 0 0 {name=l31 sig_type=std_logic lab=Y_N_U}
N 800 -290 800 -240 {lab=Y_N}
N 800 -240 800 -190 {lab=Y_N}
C {lab_pin.sym} 800 -240 0 0 {name=l32 sig_type=std_logic lab=Y_N}
N 800 -130 800 -110 {lab=Y_N_SINK}
N 800 -110 800 -90 {lab=Y_N_SINK}
C {lab_pin.sym} 800 -110 0 0 {name=l33 sig_type=std_logic lab=Y_N_SINK}
N 800 -30 800 -10 {lab=VEE}
C {lab_pin.sym} 800 -10 0 0 {name=l34 sig_type=std_logic lab=VEE}
