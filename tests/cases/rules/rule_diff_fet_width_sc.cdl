* rule_diff_fet_width_sc: one narrow nfet
.subckt rule_diff_fet_width_sc VGND VNB VPB VPWR
MN1 d g s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
