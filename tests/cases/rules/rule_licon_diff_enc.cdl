* rule_licon_diff_enc: one diffusion contact
.subckt rule_licon_diff_enc VGND VNB VPB VPWR
.ends
