# licon.poly_enc_end: a poly contact, its pad the rule past the cut's ends
cell rule_licon_poly_enc_end
sites 3
contact poly (2, bot + 4)
