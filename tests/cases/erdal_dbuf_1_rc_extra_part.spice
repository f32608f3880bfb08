* erdal_dbuf_1's wire-resistance case with an rppd from a piece of node B to Y_N
.subckt erdal_dbuf_1 A Y Y_N VCC VEE VCS VBB
X3 node_b__label0xt0 node_a__label3xt0 VEE__label4xt3 rppd l=6u w=2u b=0 postsim=1
X4 VEE__label4xt13 node_b__label0xt1 VEE__label4xt12 rppd l=11.6u w=2u b=0 postsim=1
X9 VEE__label4xt7 node_b__label0xt2 VEE__label4xt7 VEE__label4xt6 sg13_hv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1u pre_layout=0
X10 VEE__label4xt8 node_b__label0xt3 VEE__label4xt7 VEE__label4xt6 sg13_hv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=1u pre_layout=0
X11 VEE__label4xt15 qd_e VEE__label4xt15 VEE__label4xt6 sg13_hv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=1u pre_layout=0
X12 qd_e VEE__label4xt5 VEE__label4xt4 rppd l=8.9u w=1u b=0 postsim=1
XQ_S qs_c node_a node_b VEE npn13g2 nx=1
XQ_D Y_N node_a qd_e VEE npn13g2 nx=1
X13 node_b__label0xt1 Y_N VEE rppd l=20u w=1u b=0
Rw3 node_b__label0xn1 node_b__label0xt0 2.52856
Rw4 node_b__label0xn1 node_b__label0xt1 2.52856
Rw5 node_b__label0xn1 node_b__label0xt3 91.5592
Rw6 node_b__label0xn1 node_b__label0xt2 56.5443
Rw7 node_b node_b__label0xn1 2.2505
Rw13 node_a node_a__label3xt0 4.90002
Rw20 VEE VEE__label4xt3 1.2
Rw21 VEE VEE__label4xt4 0.8
Rw22 VEE__label4xt4 VEE__label4xt5 0.8
Rw23 VEE VEE__label4xt6 0.9
Rw24 VEE VEE__label4xt7 1.1
Rw25 VEE__label4xt7 VEE__label4xt8 0.4
Rw26 VEE VEE__label4xt12 0.3
Rw27 VEE VEE__label4xt13 0.3
Rw28 VEE VEE__label4xt15 0.5
Rfloat0 node_b__label0xt2 0 1e15
Cw0 node_b__label0xn1 VEE 2.1e-15
Cw1 node_a node_b 0.4e-15
Cw2 VCC__label7xt0 node_b__label0xt2 7e-17
Cw3 node_b__label0xt2 qd_e 1.7e-15
Rw29 VCC VCC__label7xt0 2.6
.ends
