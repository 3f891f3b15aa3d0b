* a netlist with no subcircuit, written for the characterisation tests
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
