* rule_licon_tap_enc_end: taps only
.subckt rule_licon_tap_enc_end VGND VNB VPB VPWR
.ends
