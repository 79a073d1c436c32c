# li.space: two li1 lines the rule apart
cell rule_li_space
sites 2
rect li1 (1, bot + 3) (1 + li.w, bot + 6)
rect li1 (1 + li.w + li.space, bot + 3) (1 + 2*li.w + li.space, bot + 6)
