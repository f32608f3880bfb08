* erdal_bias_1 with its net DRIVE renamed
.subckt erdal_bias_1 VCC VEE VCS VBB
*.PININFO VCC:B VEE:B VCS:B VBB:B
XR_REF VCC DRIVE_NODE VEE rppd w=2e-6 l=7.4e-6 m=1 b=0
XR_C1 DRIVE_NODE REFERENCE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0
XQ1 REFERENCE VCS REFERENCE_EMITTER VEE npn13G2 Nx=1
XR_E1 REFERENCE_EMITTER VEE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0
XR_C2 VCC DRIVER_COLLECTOR VEE rppd w=1e-6 l=7.86e-6 m=1 b=0
XQ2 DRIVER_COLLECTOR DRIVE_NODE VCS VEE npn13G2 Nx=1
XR_BLEED VCS VEE VEE rppd w=0.5e-6 l=8e-6 m=1 b=0
XR_HALF VCC VBB VEE rppd w=2e-6 l=0.89e-6 m=1 b=0
XQ3 VBB VCC REPLICA_EMITTER VEE npn13G2 Nx=1
XR_SPLIT REPLICA_EMITTER REPLICA_TAIL VEE rppd w=2e-6 l=6.29e-6 m=1 b=0
XQ4 REPLICA_TAIL VCS REPLICA_TAIL_EMITTER VEE npn13G2 Nx=1
XR_E REPLICA_TAIL_EMITTER VEE VEE rppd w=2e-6 l=4.36e-6 m=1 b=0
.ends
