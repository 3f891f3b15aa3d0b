* a block's extraction cut down to bit 2's SUM and carry input
.subckt adder8 VGND VPWR sum[2]
X0 sum[2] bit2/a_30_107# bit2/a_619_400# VPWR sky130_fd_pr__pfet_g5v0d10v5 ad=0.94 pd=7.76 as=1.0 ps=7.84 w=1.655 l=0.5
X1 bit2/CIN_N bit1/a_1416_107# VGND VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=0.795 l=0.5
C0 sum[2] VGND 1.5f
C1 bit2/CIN_N sum[2] 0.2f
C2 sum[2]
+ VPWR 0.0013p
C3 bit2/CIN_N VGND 0
C4 bit2/a_30_107# VGND 0.25f $ **FLOATING
.ends
