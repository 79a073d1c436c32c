# npc.enc_licon: a poly contact, its NPC grown by the rule
cell rule_npc_enc_licon
sites 3
contact poly (2, bot + 4)
