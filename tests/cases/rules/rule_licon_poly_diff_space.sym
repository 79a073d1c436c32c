# licon.poly_diff_space: a poly contact the rule beside an n diffusion
cell rule_licon_poly_diff_space
sites 3
diff n (1, bot + 2) (3, bot + 4)
contact poly (3 + licon.poly_diff_space + licon.w/2, bot + 3)
