# li.w: li1 of least width
cell rule_li_w
sites 2
rect li1 (1, bot + 3) (1 + li.w, bot + 6)
