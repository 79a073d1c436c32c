* rule_diff_fet_width: one nfet
.subckt rule_diff_fet_width VGND VNB VPB VPWR
MN1 d g s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
