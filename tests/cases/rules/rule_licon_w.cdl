* rule_licon_w: one diffusion contact
.subckt rule_licon_w VGND VNB VPB VPWR
.ends
