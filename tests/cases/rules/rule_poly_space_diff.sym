# poly.space_diff: poly the rule beside an n diffusion
cell rule_poly_space_diff
sites 3
diff n (1, bot + 2) (3, bot + 4)
rect poly (3 + poly.space_diff, bot + 2) (3 + poly.space_diff + poly.width, bot + 4)
