* rule_nwell_space_ndiff: diffusion only
.subckt rule_nwell_space_ndiff VGND VNB VPB VPWR
.ends
