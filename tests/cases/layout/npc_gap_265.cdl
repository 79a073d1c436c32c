* npc_gap_265: two poly contacts whose NPC rings are 265 nm apart
.subckt npc_gap_265 VGND VNB VPB VPWR
.ends
