# npc_exact
cell npc_exact
sites 2

# the NPC around the poly contact ends exactly on the left edge
contact poly (left + npc.enc_licon + licon.w/2, 3)
