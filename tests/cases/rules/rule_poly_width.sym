# poly.width: poly of least width
cell rule_poly_width
sites 2
rect poly (1, bot + 2) (1 + poly.width, bot + 5)
