* rule_licon_gate_space: one nfet
.subckt rule_licon_gate_space VGND VNB VPB VPWR
MN1 d g s VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
