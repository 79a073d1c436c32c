* rule_licon_poly_diff_space: diffusion and a poly contact
.subckt rule_licon_poly_diff_space VGND VNB VPB VPWR
.ends
