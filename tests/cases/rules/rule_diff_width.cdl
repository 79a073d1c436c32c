* rule_diff_width: diffusion only
.subckt rule_diff_width VGND VNB VPB VPWR
.ends
