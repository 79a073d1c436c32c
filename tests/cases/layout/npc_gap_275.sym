# npc_gap_275
cell npc_gap_275
sites 4
contact poly (left + npc.space/2 + npc.enc_licon + licon.w/2, 5)
contact poly (left + npc.space/2 + npc.enc_licon + licon.w/2 + licon.w + 2*npc.enc_licon + npc.space + mfg.grid, 5)
