# npc_past_edge
cell npc_past_edge
sites 2

# the NPC around the poly contact one grid step past the left edge; its pad stays inside
contact poly (left + npc.enc_licon + licon.w/2 - mfg.grid, 3)
