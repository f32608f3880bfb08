* erdal_buf_1 extracted with its ports in another order
.subckt erdal_buf_1 VCC VEE VCS VBB Y_N Y A_N A
X0 VEE net_18_175_1_33 VEE rppd l=7.1u w=1u b=0
X1 y_u VCC VEE rppd l=2.04u w=2u b=0
X2 VCC y_n_u VEE rppd l=2.04u w=2u b=0
X3 Y_N net_18_175_1_33 VEE rppd l=7.1u w=1u b=0
X4 net_0_49_1_33 VEE VEE rppd l=7.1u w=1u b=0
X5 VEE tail_emitter VEE rppd l=4.36u w=2u b=0
X6 emitter tail VEE rppd l=6.29u w=2u b=0
X7 net_0_49_1_33 Y VEE rppd l=7.1u w=1u b=0
XQ4 VCC y_u Y VEE npn13g2 nx=1
XQ5 VCC y_n_u Y_N VEE npn13g2 nx=1
XQ3 tail VCS tail_emitter VEE npn13g2 nx=1
XQ2 y_u A_N emitter VEE npn13g2 nx=1
XQ1 y_n_u A emitter VEE npn13g2 nx=1
Cw0 A A_N 2.3241e-16
Cw1 tail y_n_u 5.3297e-16
.ends erdal_buf_1
