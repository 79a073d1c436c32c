# li.enc_licon_end: li1 the rule past both ends of a diffusion contact
cell rule_li_enc_licon_end
sites 3
let pad = licon.w/2 + li.enc_licon_end
diff n (1, bot + 2) (4, bot + 4)
contact diff (2, bot + 3)

# widen the landing to the right only, so that its ends still bind
rect li1 (2 + licon.w/2, bot + 3 - pad) (4, bot + 3 + pad)
