# met1.area: met1 of least width and least area
cell rule_met1_area
sites 2
rect met1 (1, bot + 3) (1 + met1.w, bot + 3 + span(met1.area, met1.w))
