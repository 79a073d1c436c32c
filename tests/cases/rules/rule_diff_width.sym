# diff.width: an n diffusion of least width
cell rule_diff_width
sites 2
diff n (1, bot + 2) (1 + diff.width, bot + 4)
