* rule_li_area: li1 only
.subckt rule_li_area VGND VNB VPB VPWR
.ends
