* npc_gap_275: two poly contacts whose NPC rings are 275 nm apart
.subckt npc_gap_275 VGND VNB VPB VPWR
.ends
