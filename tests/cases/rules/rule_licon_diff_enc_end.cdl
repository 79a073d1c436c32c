* rule_licon_diff_enc_end: one diffusion contact
.subckt rule_licon_diff_enc_end VGND VNB VPB VPWR
.ends
