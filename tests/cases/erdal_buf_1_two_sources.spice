* erdal_buf_1 whose pair transistor has its base on VCS as well
.subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB
XR_L1 VCC Y_N_U VEE rppd w=2e-6 l=2.04e-6 m=1 b=0
XQ1 Y_N_U VCS EMITTER VEE npn13G2 Nx=1
XR_SPLIT EMITTER TAIL VEE rppd w=2e-6 l=6.29e-6 m=1 b=0
XQ3 TAIL VCS TAIL_EMITTER VEE npn13G2 Nx=1
XR_E TAIL_EMITTER VEE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0
.ends
