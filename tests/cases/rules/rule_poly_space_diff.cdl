* rule_poly_space_diff: diffusion and poly
.subckt rule_poly_space_diff VGND VNB VPB VPWR
.ends
