* npc_gap_255: two poly contacts whose NPC rings are 255 nm apart
.subckt npc_gap_255 VGND VNB VPB VPWR
.ends
