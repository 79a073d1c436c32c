* npc_exact: compiler test case
.subckt npc_exact VGND VNB VPB VPWR
.ends
