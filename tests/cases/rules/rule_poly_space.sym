# poly.space: two poly lines the rule apart
cell rule_poly_space
sites 2
rect poly (1, bot + 2) (1 + poly.width, bot + 5)
rect poly (1 + poly.width + poly.space, bot + 2) (1 + 2*poly.width + poly.space, bot + 5)
