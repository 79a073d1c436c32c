* rule_mcon_w: one mcon
.subckt rule_mcon_w VGND VNB VPB VPWR
.ends
