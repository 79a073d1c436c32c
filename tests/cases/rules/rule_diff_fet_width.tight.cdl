* rule_diff_fet_width: one nfet, a step narrower
.subckt rule_diff_fet_width VGND VNB VPB VPWR
MN1 d g s VNB sky130_fd_pr__nfet_01v8 w=0.415 l=0.15
.ends
