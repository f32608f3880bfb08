* erdal_buf_1 cut down to the wiring capacitors of its bias rails, with a second cell after it
.subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB
XQ3 tail VCS tail_emitter VEE npn13g2 nx=1
Cw0 A VCS 6.4437e-16
Cw1 VBB VCS 8.06348e-15
Cw2 VCS VEE 1.01996e-15
Cw3 A A_N 2.3241e-16
.ends erdal_buf_1
.subckt other VCS VBB
Cw0 VCS VBB 1e-12
.ends other
