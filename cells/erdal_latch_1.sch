v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=D_N}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=CLK_N}
C {opin.sym} -400 -280 2 0 {name=p5 lab=Q}
C {opin.sym} -400 -240 2 0 {name=p6 lab=Q_N}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=VCC}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VEE}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=VCS}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=VBB}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R_L1
w=2e-6
l=2.04e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
N 0 -450 0 -470 {lab=VCC}
C {lab_pin.sym} 0 -470 0 0 {name=l1 sig_type=std_logic lab=VCC}
N 0 -390 0 -370 {lab=Q_N}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/rppd.sym} 480 -420 0 0 {name=R_L2
w=2e-6
l=2.04e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
N 480 -450 480 -470 {lab=VCC}
C {lab_pin.sym} 480 -470 0 0 {name=l3 sig_type=std_logic lab=VCC}
N 480 -390 480 -370 {lab=Q}
C {lab_pin.sym} 480 -370 0 0 {name=l4 sig_type=std_logic lab=Q}
C {sg13g2_pr/npn13G2.sym} -20 -260 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
N 0 -290 0 -310 {lab=Q_N}
C {lab_pin.sym} 0 -310 0 0 {name=l5 sig_type=std_logic lab=Q_N}
N -40 -260 -60 -260 {lab=D}
C {lab_pin.sym} -60 -260 0 0 {name=l6 sig_type=std_logic lab=D}
N 0 -230 0 -210 {lab=DATA}
C {lab_pin.sym} 0 -210 0 0 {name=l7 sig_type=std_logic lab=DATA}
N 0 -260 20 -260 {lab=VEE}
C {lab_pin.sym} 20 -260 2 0 {name=l8 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 140 -260 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
N 160 -290 160 -310 {lab=Q}
C {lab_pin.sym} 160 -310 0 0 {name=l9 sig_type=std_logic lab=Q}
N 120 -260 100 -260 {lab=D_N}
C {lab_pin.sym} 100 -260 0 0 {name=l10 sig_type=std_logic lab=D_N}
N 160 -230 160 -210 {lab=DATA}
C {lab_pin.sym} 160 -210 0 0 {name=l11 sig_type=std_logic lab=DATA}
N 160 -260 180 -260 {lab=VEE}
C {lab_pin.sym} 180 -260 2 0 {name=l12 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 300 -260 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
N 320 -290 320 -310 {lab=Q_N}
C {lab_pin.sym} 320 -310 0 0 {name=l13 sig_type=std_logic lab=Q_N}
N 280 -260 260 -260 {lab=Q}
C {lab_pin.sym} 260 -260 0 0 {name=l14 sig_type=std_logic lab=Q}
N 320 -230 320 -210 {lab=HOLD}
C {lab_pin.sym} 320 -210 0 0 {name=l15 sig_type=std_logic lab=HOLD}
N 320 -260 340 -260 {lab=VEE}
C {lab_pin.sym} 340 -260 2 0 {name=l16 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 460 -260 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
N 480 -290 480 -310 {lab=Q}
C {lab_pin.sym} 480 -310 0 0 {name=l17 sig_type=std_logic lab=Q}
N 440 -260 420 -260 {lab=Q_N}
C {lab_pin.sym} 420 -260 0 0 {name=l18 sig_type=std_logic lab=Q_N}
N 480 -230 480 -210 {lab=HOLD}
C {lab_pin.sym} 480 -210 0 0 {name=l19 sig_type=std_logic lab=HOLD}
N 480 -260 500 -260 {lab=VEE}
C {lab_pin.sym} 500 -260 2 0 {name=l20 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 60 -120 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
N 80 -150 80 -170 {lab=DATA}
C {lab_pin.sym} 80 -170 0 0 {name=l21 sig_type=std_logic lab=DATA}
N 40 -120 20 -120 {lab=CLK}
C {lab_pin.sym} 20 -120 0 0 {name=l22 sig_type=std_logic lab=CLK}
N 80 -90 80 -70 {lab=TAIL}
C {lab_pin.sym} 80 -70 0 0 {name=l23 sig_type=std_logic lab=TAIL}
N 80 -120 100 -120 {lab=VEE}
C {lab_pin.sym} 100 -120 2 0 {name=l24 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 380 -120 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
}
N 400 -150 400 -170 {lab=HOLD}
C {lab_pin.sym} 400 -170 0 0 {name=l25 sig_type=std_logic lab=HOLD}
N 360 -120 340 -120 {lab=CLK_N}
C {lab_pin.sym} 340 -120 0 0 {name=l26 sig_type=std_logic lab=CLK_N}
N 400 -90 400 -70 {lab=TAIL}
C {lab_pin.sym} 400 -70 0 0 {name=l27 sig_type=std_logic lab=TAIL}
N 400 -120 420 -120 {lab=VEE}
C {lab_pin.sym} 420 -120 2 0 {name=l28 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 220 20 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1
}
N 240 -10 240 -30 {lab=TAIL}
C {lab_pin.sym} 240 -30 0 0 {name=l29 sig_type=std_logic lab=TAIL}
N 200 20 180 20 {lab=VCS}
C {lab_pin.sym} 180 20 0 0 {name=l30 sig_type=std_logic lab=VCS}
N 240 50 240 70 {lab=TAIL_EMITTER}
C {lab_pin.sym} 240 70 0 0 {name=l31 sig_type=std_logic lab=TAIL_EMITTER}
N 240 20 260 20 {lab=VEE}
C {lab_pin.sym} 260 20 2 0 {name=l32 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 240 140 0 0 {name=R_E
w=2e-6
l=4.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
N 240 110 240 90 {lab=TAIL_EMITTER}
C {lab_pin.sym} 240 90 0 0 {name=l33 sig_type=std_logic lab=TAIL_EMITTER}
N 240 170 240 190 {lab=VEE}
C {lab_pin.sym} 240 190 0 0 {name=l34 sig_type=std_logic lab=VEE}
T {R_E at least 1 um wide} -220 130 0 0 0.3 0.3 {}
T {Q3 and Q4 cross-coupled: the hold pair} 300 -360 0 0 0.2 0.2 {}
