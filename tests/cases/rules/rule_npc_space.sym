# npc.space: two poly contacts whose NPC is the rule apart
cell rule_npc_space
sites 3
contact poly (2, bot + 4)
contact poly (2 + licon.w + 2*npc.enc_licon + npc.space, bot + 4)
