* rule_nwell_space: diffusion only
.subckt rule_nwell_space VGND VNB VPB VPWR
.ends
