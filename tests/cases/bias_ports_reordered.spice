* the bias cell with its ports in another order
.subckt erdal_bias_1 VEE VBB VCC VCS
R1 VCC VBB 150
R2 VBB VEE 3k
R3 VCS VEE 3k
.ends erdal_bias_1
