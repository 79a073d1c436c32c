# a local name that reuses a rule name
cell let_taken
sites 3
let poly.space = licon.w
