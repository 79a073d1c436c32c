* rule_met1_space: met1 only
.subckt rule_met1_space VGND VNB VPB VPWR
.ends
