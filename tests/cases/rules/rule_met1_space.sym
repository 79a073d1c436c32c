# met1.space: two met1 lines the rule apart
cell rule_met1_space
sites 2
rect met1 (1, bot + 3) (1 + met1.w, bot + 7)
rect met1 (1 + met1.w + met1.space, bot + 3) (1 + 2*met1.w + met1.space, bot + 7)
