# licon.w: a diffusion contact of least width
cell rule_licon_w
sites 3
diff n (1, bot + 2) (3, bot + 4)
contact diff (2, bot + 3)

# cover the landing so that only the cut shrinks
rect li1 (1, bot + 2) (3, bot + 4)
