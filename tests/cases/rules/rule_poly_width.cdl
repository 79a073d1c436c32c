* rule_poly_width: poly only
.subckt rule_poly_width VGND VNB VPB VPWR
.ends
