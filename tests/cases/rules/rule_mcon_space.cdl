* rule_mcon_space: two mcons
.subckt rule_mcon_space VGND VNB VPB VPWR
.ends
