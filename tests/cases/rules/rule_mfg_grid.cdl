* rule_mfg_grid: li1 only
.subckt rule_mfg_grid VGND VNB VPB VPWR
.ends
