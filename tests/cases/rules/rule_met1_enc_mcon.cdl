* rule_met1_enc_mcon: one mcon
.subckt rule_met1_enc_mcon VGND VNB VPB VPWR
.ends
