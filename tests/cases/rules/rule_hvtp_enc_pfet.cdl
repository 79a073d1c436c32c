* rule_hvtp_enc_pfet: one pfet
.subckt rule_hvtp_enc_pfet VGND VNB VPB VPWR
MP1 d g s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
