* rule_npc_space: two poly contacts
.subckt rule_npc_space VGND VNB VPB VPWR
.ends
