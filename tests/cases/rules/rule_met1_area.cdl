* rule_met1_area: met1 only
.subckt rule_met1_area VGND VNB VPB VPWR
.ends
