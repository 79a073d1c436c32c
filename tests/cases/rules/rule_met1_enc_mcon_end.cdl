* rule_met1_enc_mcon_end: one mcon
.subckt rule_met1_enc_mcon_end VGND VNB VPB VPWR
.ends
