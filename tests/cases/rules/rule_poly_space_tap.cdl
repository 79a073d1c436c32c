* rule_poly_space_tap: taps and poly
.subckt rule_poly_space_tap VGND VNB VPB VPWR
.ends
