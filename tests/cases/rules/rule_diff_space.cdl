* rule_diff_space: diffusion only
.subckt rule_diff_space VGND VNB VPB VPWR
.ends
