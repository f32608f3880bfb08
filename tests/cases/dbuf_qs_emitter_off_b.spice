.subckt erdal_dbuf_1 A Y Y_N VCC VEE VCS VBB
*.PININFO A:I Y:O Y_N:O VCC:B VEE:B VCS:B VBB:B
XR_L1 VCC NODE_C VEE rppd w=2e-6 l=2.04e-6 m=1 b=0
XR_L2 VCC Y_U VEE rppd w=2e-6 l=2.3e-6 m=1 b=0
XQ1 NODE_C A NODE_A VEE npn13G2 Nx=1
XQ2 Y_U VBB NODE_A VEE npn13G2 Nx=1
XR_S1 NODE_A NODE_B VEE rppd w=2e-6 l=5.4e-6 m=1 b=0
XR_S2 NODE_B VEE VEE rppd w=2e-6 l=11.6e-6 m=1 b=0
XQ_S QS_C NODE_A QS_E VEE npn13G2 Nx=1
XQ_C NODE_C VBB QS_C VEE npn13G2 Nx=1
XC_B VEE NODE_B VEE VEE sg13_hv_nmos w=20u l=1u ng=4 m=1
XQ4 VCC Y_U Y VEE npn13G2 Nx=1
XR_F1 Y Y_SINK VEE rppd w=1e-6 l=7.1e-6 m=1 b=0
XR_F2 Y_SINK VEE VEE rppd w=1e-6 l=7.1e-6 m=1 b=0
XQ5 VCC NODE_C Y_N VEE npn13G2 Nx=1
XQ_D Y_N NODE_A QD_E VEE npn13G2 Nx=1
XR_D QD_E VEE VEE rppd w=1e-6 l=8.9e-6 m=1 b=0
XC_D VEE QD_E VEE VEE sg13_hv_nmos w=40u l=1u ng=8 m=1
.ends
