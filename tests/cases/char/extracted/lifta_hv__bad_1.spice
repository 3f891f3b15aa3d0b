* an inverter whose nmos names the model sky130_fd_pr__nfet_nokit, which the kit does not have,
* written for the characterisation tests
.subckt lifta_hv__bad_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.47 pd=3.88 as=0.47 ps=3.88 w=1.655 l=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_nokit ad=0.23 pd=2.16 as=0.23 ps=2.16 w=0.795 l=0.5
C0 A VGND 0.3f
C1 Y VGND 0.4f
.ends lifta_hv__bad_1
