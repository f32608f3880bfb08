* a netlist whose first line continues nothing
+ .subckt erdal_buf_1 A A_N Y Y_N VCC VEE VCS VBB
.ends
