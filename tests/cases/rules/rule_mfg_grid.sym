# mfg.grid: li1 one grid step wider than its least width
cell rule_mfg_grid
sites 2
rect li1 (1, bot + 3) (1 + li.w + mfg.grid, bot + 6)
