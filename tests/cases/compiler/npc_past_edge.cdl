* npc_past_edge: compiler test case
.subckt npc_past_edge VGND VNB VPB VPWR
.ends
