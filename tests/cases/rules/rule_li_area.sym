# li.area: li1 of least width and least area
cell rule_li_area
sites 2
rect li1 (1, bot + 3) (1 + li.w, bot + 3 + span(li.area, li.w))
