* rule_nwell_width: diffusion only
.subckt rule_nwell_width VGND VNB VPB VPWR
.ends
