* rule_licon_poly_enc_end: one poly contact
.subckt rule_licon_poly_enc_end VGND VNB VPB VPWR
.ends
