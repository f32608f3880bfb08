* the bias cell without its VBB port
.subckt erdal_bias_1 VCC VEE VCS
R1 VCC VCS 3k
.ends erdal_bias_1
