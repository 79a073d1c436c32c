* rule_poly_diff_ext: one nfet
.subckt rule_poly_diff_ext VGND VNB VPB VPWR
MN1 d g s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
