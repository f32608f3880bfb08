* Loads of the Erdal cell benches
*
* A U output drives erdal_or2_1 inputs (A, with B held low) and an L output drives erdal_latch_1
* clock inputs (CLK on the true output, CLK_N on the complement, D held high). The standard load
* is three inputs and 20 fF of wire on each output, the light load one input and no wire.
* HIGH and LOW are the U levels for the inputs that are held.

.subckt erdal_load_u_standard OUT OUT_N VCC VEE VCS VBB HIGH LOW
xout1 OUT LOW out1_y out1_y_n VCC VEE VCS VBB erdal_or2_1
xout2 OUT LOW out2_y out2_y_n VCC VEE VCS VBB erdal_or2_1
xout3 OUT LOW out3_y out3_y_n VCC VEE VCS VBB erdal_or2_1
xout_n1 OUT_N LOW out_n1_y out_n1_y_n VCC VEE VCS VBB erdal_or2_1
xout_n2 OUT_N LOW out_n2_y out_n2_y_n VCC VEE VCS VBB erdal_or2_1
xout_n3 OUT_N LOW out_n3_y out_n3_y_n VCC VEE VCS VBB erdal_or2_1
cwire OUT VEE 20f
cwire_n OUT_N VEE 20f
.ends

.subckt erdal_load_u_light OUT OUT_N VCC VEE VCS VBB HIGH LOW
xout OUT LOW out_y out_y_n VCC VEE VCS VBB erdal_or2_1
xout_n OUT_N LOW out_n_y out_n_y_n VCC VEE VCS VBB erdal_or2_1
.ends

.subckt erdal_load_l_standard OUT OUT_N VCC VEE VCS VBB HIGH LOW
xclock1 HIGH LOW OUT OUT_N clock1_q clock1_q_n VCC VEE VCS VBB erdal_latch_1
xclock2 HIGH LOW OUT OUT_N clock2_q clock2_q_n VCC VEE VCS VBB erdal_latch_1
xclock3 HIGH LOW OUT OUT_N clock3_q clock3_q_n VCC VEE VCS VBB erdal_latch_1
cwire OUT VEE 20f
cwire_n OUT_N VEE 20f
.ends

.subckt erdal_load_l_light OUT OUT_N VCC VEE VCS VBB HIGH LOW
xclock HIGH LOW OUT OUT_N clock_q clock_q_n VCC VEE VCS VBB erdal_latch_1
.ends
