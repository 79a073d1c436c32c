* rule_sdm_space: taps only
.subckt rule_sdm_space VGND VNB VPB VPWR
.ends
