* rule_nwell_enc_ntap: taps only
.subckt rule_nwell_enc_ntap VGND VNB VPB VPWR
.ends
