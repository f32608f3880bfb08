* two transistors, as signoff extract writes them
.subckt other A VEE
XQ9 A A VEE VEE npn13g2 nx=1
.ends
.subckt two_npn VCC VEE b y
XQ1 c1 b e VEE npn13g2 nx=1
XQ2 VCC c1 y VEE npn13g2 nx=1
X0 e VEE VEE rppd l=2u w=1u b=0
.ends
