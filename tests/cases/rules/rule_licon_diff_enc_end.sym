# licon.diff_enc_end: a diffusion contact the rule inside both diffusion ends
cell rule_licon_diff_enc_end
sites 3
let side = licon.w/2 + licon.diff_enc
let end = licon.w/2 + licon.diff_enc_end
contact diff (2, bot + 3)
diff n (2 - side, bot + 3 - end) (2 + side, bot + 3 + end)
