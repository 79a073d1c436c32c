* rule_met1_w: met1 only
.subckt rule_met1_w VGND VNB VPB VPWR
.ends
