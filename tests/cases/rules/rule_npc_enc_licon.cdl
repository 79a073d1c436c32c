* rule_npc_enc_licon: one poly contact
.subckt rule_npc_enc_licon VGND VNB VPB VPWR
.ends
