# licon.space: two diffusion contacts the rule apart
cell rule_licon_space
sites 3
let pitch = licon.w + licon.space
let pad = licon.w/2 + li.enc_licon_end
diff n (1, bot + 2) (5, bot + 4)
contact diff (2, bot + 3)
contact diff (2 + pitch, bot + 3)

# join the two landings, so that only the cuts come closer
rect li1 (2 - licon.w/2, bot + 3 - pad) (2 + pitch + licon.w/2, bot + 3 + pad)
