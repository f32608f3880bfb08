* a small latch in the library's ports, for bench decks; serves as its own schematic
.subckt erdal_latch_1 D D_N CLK CLK_N Q Q_N VCC VEE VCS VBB
XR_L1 VCC Q_N VEE rppd w=2e-6 l=2.04e-6 m=1 b=0
XR_L2 VCC Q VEE rppd w=2e-6 l=2.04e-6 m=1 b=0
XQ1 Q_N D SAMPLE VEE npn13G2 Nx=1
XQ2 Q D_N SAMPLE VEE npn13G2 Nx=1
XQ3 Q_N Q HOLD VEE npn13G2 Nx=1
XQ4 Q Q_N HOLD VEE npn13G2 Nx=1
XQ5 SAMPLE CLK TAIL VEE npn13G2 Nx=1
XQ6 HOLD CLK_N TAIL VEE npn13G2 Nx=1
XQ7 TAIL VCS TAIL_EMITTER VEE npn13G2 Nx=1
XR_E TAIL_EMITTER VEE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0
.ends
