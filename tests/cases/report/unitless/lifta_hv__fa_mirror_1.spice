* lifta_hv__fa_mirror_1 with the value of its last capacitor cut to farads without an exponent
.subckt lifta_hv__fa_mirror_1 A B CIN VGND VNB VPB VPWR SUM COUT
X0 COUT con VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.075 as=0.1113 ps=1.075 w=0.795 l=0.5
Cw0 CIN VGND 1.2e-16
Cw1 con VGND 2.5e-16
Cw2 COUT VGND 0.3158
.ends lifta_hv__fa_mirror_1
