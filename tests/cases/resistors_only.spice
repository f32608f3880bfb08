* a cell with no transistor
.subckt resistors_only A VEE
X0 A VEE VEE rppd l=2u w=1u b=0
.ends
