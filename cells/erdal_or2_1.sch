v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -360 -360 0 0 {name=p2 lab=B}
C {opin.sym} -360 -320 2 0 {name=p3 lab=Y}
C {opin.sym} -360 -280 2 0 {name=p4 lab=Y_N}
C {iopin.sym} -360 -240 0 0 {name=p5 lab=VCC}
C {iopin.sym} -360 -200 0 0 {name=p6 lab=VEE}
C {iopin.sym} -360 -160 0 0 {name=p7 lab=VCS}
C {iopin.sym} -360 -120 0 0 {name=p8 lab=VBB}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=R_L1
w=2e-6
l=2.04e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 480 -400 0 0 {name=R_L2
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
C {sg13g2_pr/npn13G2.sym} 460 -240 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
N 480 -240 500 -240 {lab=VEE}
C {lab_pin.sym} 500 -240 2 0 {name=l11 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 240 -110 0 0 {name=R_SPLIT
w=2e-6
l=6.29e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 220 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
N 240 0 260 0 {lab=VEE}
C {lab_pin.sym} 260 0 2 0 {name=l12 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=R_E
w=2e-6
l=4.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
N 120 -430 120 -450 {lab=VCC}
C {lab_pin.sym} 120 -450 0 0 {name=l13 sig_type=std_logic lab=VCC}
N 480 -430 480 -450 {lab=VCC}
C {lab_pin.sym} 480 -450 0 0 {name=l14 sig_type=std_logic lab=VCC}
N 120 -370 120 -320 {lab=Y_N}
N 0 -320 120 -320 {lab=Y_N}
N 120 -320 240 -320 {lab=Y_N}
N 0 -320 0 -270 {lab=Y_N}
N 240 -320 240 -270 {lab=Y_N}
C {lab_pin.sym} 120 -320 0 0 {name=l15 sig_type=std_logic lab=Y_N}
N 480 -370 480 -320 {lab=Y}
N 480 -320 480 -270 {lab=Y}
C {lab_pin.sym} 480 -320 0 0 {name=l16 sig_type=std_logic lab=Y}
N -40 -240 -60 -240 {lab=A}
C {lab_pin.sym} -60 -240 0 0 {name=l17 sig_type=std_logic lab=A}
N 200 -240 180 -240 {lab=B}
C {lab_pin.sym} 180 -240 0 0 {name=l18 sig_type=std_logic lab=B}
N 440 -240 420 -240 {lab=VBB}
C {lab_pin.sym} 420 -240 0 0 {name=l19 sig_type=std_logic lab=VBB}
N 0 -210 0 -160 {lab=EMITTER}
N 0 -160 240 -160 {lab=EMITTER}
N 240 -210 240 -160 {lab=EMITTER}
N 240 -160 480 -160 {lab=EMITTER}
N 480 -210 480 -160 {lab=EMITTER}
N 240 -160 240 -140 {lab=EMITTER}
C {lab_pin.sym} 240 -160 0 0 {name=l20 sig_type=std_logic lab=EMITTER}
N 240 -80 240 -55 {lab=TAIL}
N 240 -55 240 -30 {lab=TAIL}
C {lab_pin.sym} 240 -55 0 0 {name=l21 sig_type=std_logic lab=TAIL}
N 200 0 180 0 {lab=VCS}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=VCS}
N 240 30 240 50 {lab=TAIL_EMITTER}
N 240 50 240 70 {lab=TAIL_EMITTER}
C {lab_pin.sym} 240 50 0 0 {name=l23 sig_type=std_logic lab=TAIL_EMITTER}
N 240 130 240 150 {lab=VEE}
C {lab_pin.sym} 240 150 0 0 {name=l24 sig_type=std_logic lab=VEE}
T {R_E at least 1 um wide} 20 90 0 0 0.3 0.3 {}
