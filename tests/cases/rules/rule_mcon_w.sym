# mcon.w: an mcon of least width
cell rule_mcon_w
sites 3
contact mcon (2, bot + 4)

# cover the cut on both sides, so that only the cut shrinks
rect li1 (1, bot + 3) (3, bot + 5)
rect met1 (1, bot + 3) (3, bot + 5)
