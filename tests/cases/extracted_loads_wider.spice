* erdal_buf_1 with R_L2 drawn wider than R_L1
.subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB
X1 y_u VCC__label4xt3 VEE rppd l=2.04u w=2.5u b=0
X2 VCC__label4xt2 y_n_u__a_1_2t0 VEE rppd l=2.04u w=2u b=0
Rw4 VCC__label4xn0 VCC__label4xt3 3.41337
Rw5 VCC__label4xn0 VCC__label4xt2 3.05783
Rw6 VCC VCC__label4xn0 0.0420774
Rw7 y_n_u y_n_u__a_1_2t0 12.5
.ends
