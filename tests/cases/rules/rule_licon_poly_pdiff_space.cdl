* rule_licon_poly_pdiff_space: diffusion and a poly contact
.subckt rule_licon_poly_pdiff_space VGND VNB VPB VPWR
.ends
