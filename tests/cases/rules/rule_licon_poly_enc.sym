# licon.poly_enc: a poly contact, its pad the rule past the cut's sides
cell rule_licon_poly_enc
sites 3
contact poly (2, bot + 4)
