# met1.w: met1 of least width
cell rule_met1_w
sites 2
rect met1 (1, bot + 3) (1 + met1.w, bot + 7)
