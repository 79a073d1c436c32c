# met1.enc_mcon: met1 the rule past both sides of an mcon
cell rule_met1_enc_mcon
sites 3
let side = mcon.w/2 + met1.enc_mcon
contact mcon (2, bot + 4)
rect li1 (1, bot + 3) (3, bot + 5)

# lengthen the pad upward for area, keeping its sides
rect met1 (2 - side, bot + 4) (2 + side, bot + 7)
