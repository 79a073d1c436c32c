* rule_li_enc_licon_end: one diffusion contact
.subckt rule_li_enc_licon_end VGND VNB VPB VPWR
.ends
