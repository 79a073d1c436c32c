* rule_li_w: li1 only
.subckt rule_li_w VGND VNB VPB VPWR
.ends
