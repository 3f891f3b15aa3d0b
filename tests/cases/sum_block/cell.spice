* fa_odd_1's own extraction cut down to SUM
.subckt lifta_hv__fa_odd_1 A B CIN_N VGND VNB VPB VPWR SUM COUT
X0 VPWR A an VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.38 pd=2.115 as=1.324 ps=4.91 w=1.655 l=0.5
Cw1 SUM VGND 1e-15
Cw2 SUM VPWR 2e-16
.ends lifta_hv__fa_odd_1
