* rule_li_space: li1 only
.subckt rule_li_space VGND VNB VPB VPWR
.ends
