* erdal_buf_1 cut down to its bias rails as a wire-resistance extraction gives them: VCS in two
* nodes joined by a wire resistor, a capacitor inside the net, and a floating net tied down
.subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB
XQ3 tail VCS tail_emitter VEE npn13g2 nx=1
Rw0 VCS VCS__label3xt0 40.1
Rfloat0 net_1_2_3_4 VCS__label3xt0 1e15
Cw0 A VCS 6.4437e-16
Cw1 VBB VCS__label3xt0 8.06348e-15
Cw2 VCS__label3xt0 VEE 1.01996e-15
Cw3 VCS VCS__label3xt0 5e-16
Cw4 net_1_2_3_4 VEE 3e-15
.ends erdal_buf_1
