v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -440 0 0 {name=p1 lab=VCC}
C {iopin.sym} -360 -400 0 0 {name=p2 lab=VEE}
C {iopin.sym} -360 -360 0 0 {name=p3 lab=VCS}
C {iopin.sym} -360 -320 0 0 {name=p4 lab=VBB}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R_REF
w=2e-6
l=7.4e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=R_C1
w=2e-6
l=4.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -20 -190 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
N 0 -190 20 -190 {lab=VEE}
C {lab_pin.sym} 20 -190 2 0 {name=l5 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=R_E1
w=2e-6
l=4.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -440 0 0 {name=R_C2
w=1e-6
l=7.86e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 280 -340 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
N 300 -340 320 -340 {lab=VEE}
C {lab_pin.sym} 320 -340 2 0 {name=l6 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R_BLEED
w=0.5e-6
l=8e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 620 -440 0 0 {name=R_HALF
w=2e-6
l=0.89e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 600 -340 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
N 620 -340 640 -340 {lab=VEE}
C {lab_pin.sym} 640 -340 2 0 {name=l7 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 620 -240 0 0 {name=R_SPLIT
w=2e-6
l=6.29e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 600 -140 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
N 620 -140 640 -140 {lab=VEE}
C {lab_pin.sym} 640 -140 2 0 {name=l8 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 620 -40 0 0 {name=R_E
w=2e-6
l=4.36e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
N 0 -430 0 -450 {lab=VCC}
C {lab_pin.sym} 0 -450 0 0 {name=l9 sig_type=std_logic lab=VCC}
N 0 -370 0 -340 {lab=DRIVE}
N 0 -340 0 -310 {lab=DRIVE}
C {lab_pin.sym} 0 -340 0 0 {name=l10 sig_type=std_logic lab=DRIVE}
N 0 -340 260 -340 {lab=DRIVE}
N 0 -250 0 -235 {lab=REFERENCE}
N 0 -235 0 -220 {lab=REFERENCE}
C {lab_pin.sym} 0 -235 0 0 {name=l11 sig_type=std_logic lab=REFERENCE}
N -40 -190 -60 -190 {lab=VCS}
C {lab_pin.sym} -60 -190 0 0 {name=l12 sig_type=std_logic lab=VCS}
N 0 -160 0 -140 {lab=REFERENCE_EMITTER}
N 0 -140 0 -120 {lab=REFERENCE_EMITTER}
C {lab_pin.sym} 0 -140 0 0 {name=l13 sig_type=std_logic lab=REFERENCE_EMITTER}
N 0 -60 0 -40 {lab=VEE}
C {lab_pin.sym} 0 -40 0 0 {name=l14 sig_type=std_logic lab=VEE}
N 300 -470 300 -490 {lab=VCC}
C {lab_pin.sym} 300 -490 0 0 {name=l15 sig_type=std_logic lab=VCC}
N 300 -410 300 -390 {lab=DRIVER_COLLECTOR}
N 300 -390 300 -370 {lab=DRIVER_COLLECTOR}
C {lab_pin.sym} 300 -390 0 0 {name=l16 sig_type=std_logic lab=DRIVER_COLLECTOR}
N 300 -310 300 -270 {lab=VCS}
N 300 -270 300 -230 {lab=VCS}
C {lab_pin.sym} 300 -270 0 0 {name=l17 sig_type=std_logic lab=VCS}
N 300 -170 300 -150 {lab=VEE}
C {lab_pin.sym} 300 -150 0 0 {name=l18 sig_type=std_logic lab=VEE}
N 620 -470 620 -490 {lab=VCC}
C {lab_pin.sym} 620 -490 0 0 {name=l19 sig_type=std_logic lab=VCC}
N 620 -410 620 -390 {lab=VBB}
N 620 -390 620 -370 {lab=VBB}
C {lab_pin.sym} 620 -390 0 0 {name=l20 sig_type=std_logic lab=VBB}
N 580 -340 560 -340 {lab=VCC}
C {lab_pin.sym} 560 -340 0 0 {name=l21 sig_type=std_logic lab=VCC}
N 620 -310 620 -290 {lab=REPLICA_EMITTER}
N 620 -290 620 -270 {lab=REPLICA_EMITTER}
C {lab_pin.sym} 620 -290 0 0 {name=l22 sig_type=std_logic lab=REPLICA_EMITTER}
N 620 -210 620 -190 {lab=REPLICA_TAIL}
N 620 -190 620 -170 {lab=REPLICA_TAIL}
C {lab_pin.sym} 620 -190 0 0 {name=l23 sig_type=std_logic lab=REPLICA_TAIL}
N 580 -140 560 -140 {lab=VCS}
C {lab_pin.sym} 560 -140 0 0 {name=l24 sig_type=std_logic lab=VCS}
N 620 -110 620 -90 {lab=REPLICA_TAIL_EMITTER}
N 620 -90 620 -70 {lab=REPLICA_TAIL_EMITTER}
C {lab_pin.sym} 620 -90 0 0 {name=l25 sig_type=std_logic lab=REPLICA_TAIL_EMITTER}
N 620 -10 620 10 {lab=VEE}
C {lab_pin.sym} 620 10 0 0 {name=l26 sig_type=std_logic lab=VEE}
