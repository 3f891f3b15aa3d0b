* lifta_hv__fa_mirror_1 with 1234.5 fF on con, wider than the report's column
.subckt lifta_hv__fa_mirror_1 A B CIN VGND VNB VPB VPWR SUM COUT
Cw0 CIN VGND 1.2e-16
Cw1 con VGND 1.2345p
Cw2 COUT VGND 3e-17
.ends lifta_hv__fa_mirror_1
