* rule_nwell_enc_pdiff: diffusion only
.subckt rule_nwell_enc_pdiff VGND VNB VPB VPWR
.ends
