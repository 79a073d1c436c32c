* rule_sdm_enc_diff: diffusion only
.subckt rule_sdm_enc_diff VGND VNB VPB VPWR
.ends
