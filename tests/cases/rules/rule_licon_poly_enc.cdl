* rule_licon_poly_enc: one poly contact
.subckt rule_licon_poly_enc VGND VNB VPB VPWR
.ends
