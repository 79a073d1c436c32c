# met1.enc_mcon_end: met1 the rule past both ends of an mcon
cell rule_met1_enc_mcon_end
sites 3
let end = mcon.w/2 + met1.enc_mcon_end
contact mcon (2, bot + 4)
rect li1 (1, bot + 3) (3, bot + 5)

# widen the pad to the right for area, so that its ends still bind
rect met1 (2 + mcon.w/2, bot + 4 - end) (5, bot + 4 + end)
