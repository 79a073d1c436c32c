* rule_nwell_space_ptap: tap only
.subckt rule_nwell_space_ptap VGND VNB VPB VPWR
.ends
