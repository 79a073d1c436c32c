# licon.diff_enc: a diffusion contact the rule inside the diffusion's left side
cell rule_licon_diff_enc
sites 3
contact diff (2, bot + 3)
diff n (2 - licon.w/2 - licon.diff_enc, bot + 2) (4, bot + 4)
