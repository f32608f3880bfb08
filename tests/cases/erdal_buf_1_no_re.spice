* erdal_buf_1 without its tail resistor R_E
.subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB
*.PININFO A:I A_N:I Y:O Y_N:O VCC:B VEE:B VCS:B VBB:B
XR_L1 VCC Y_N_U VEE rppd w=2e-6 l=2.04e-6 m=1 b=0
XR_L2 VCC Y_U VEE rppd w=2e-6 l=2.04e-6 m=1 b=0
XQ1 Y_N_U A EMITTER VEE npn13G2 Nx=1
XQ2 Y_U A_N EMITTER VEE npn13G2 Nx=1
XR_SPLIT EMITTER TAIL VEE rppd w=2e-6 l=6.29e-6 m=1 b=0
XQ3 TAIL VCS TAIL_EMITTER VEE npn13G2 Nx=1
XQ4 VCC Y_U Y VEE npn13G2 Nx=1
XR_F1 Y Y_SINK VEE rppd w=1e-6 l=7.1e-6 m=1 b=0
XR_F2 Y_SINK VEE VEE rppd w=1e-6 l=7.1e-6 m=1 b=0
XQ5 VCC Y_N_U Y_N VEE npn13G2 Nx=1
XR_F3 Y_N Y_N_SINK VEE rppd w=1e-6 l=7.1e-6 m=1 b=0
XR_F4 Y_N_SINK VEE VEE rppd w=1e-6 l=7.1e-6 m=1 b=0
.ends
