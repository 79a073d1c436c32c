* rule_licon_space: two diffusion contacts
.subckt rule_licon_space VGND VNB VPB VPWR
.ends
