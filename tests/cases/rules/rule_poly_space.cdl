* rule_poly_space: poly only
.subckt rule_poly_space VGND VNB VPB VPWR
.ends
