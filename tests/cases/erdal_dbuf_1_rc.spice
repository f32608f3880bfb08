* erdal_dbuf_1's Darlington source as a wire-resistance extraction gives it: the heads of R_S1,
* R_S2 and C_B's gate on nodes that wire resistors join to NODE_A, NODE_B and VEE
.subckt erdal_dbuf_1 A Y Y_N VCC VEE VCS VBB
X3 NODE_A__a_2_1t0 NODE_B__a_2_7t0 VEE__label1xt3 rppd l=6u w=2u b=0
X4 VEE__label1xt4 NODE_B__a_2_9t0 VEE__label1xt4 rppd l=11.6u w=2u b=0
X9 VEE__label1xt5 NODE_B VEE__label1xt5 VEE sg13_hv_nmos w=20u l=1u ng=4 m=1
XQ_S QS_C NODE_A__a_2_1t0 NODE_B__a_2_7t0 VEE npn13g2 nx=1
XQ_D Y_N NODE_A QD_E VEE npn13g2 nx=1
X11 VEE__label1xt6 QD_E VEE__label1xt6 VEE sg13_hv_nmos w=40u l=1u ng=8 m=1
X12 QD_E VEE__label1xt6 VEE rppd l=8.9u w=1u b=0
Rw0 NODE_A NODE_A__a_2_1t0 4.1
Rw1 NODE_B NODE_B__a_2_7t0 2.7
Rw2 NODE_B NODE_B__a_2_9t0 3.3
Rw3 VEE VEE__label1xt3 1.2
Rw4 VEE VEE__label1xt4 0.8
Rw5 VEE VEE__label1xt5 0.9
Rw6 VEE VEE__label1xt6 1.1
Rfloat0 NODE_B VEE 1e15
Cw0 NODE_B VEE 2.1e-15
.ends
