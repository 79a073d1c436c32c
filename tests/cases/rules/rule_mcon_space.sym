# mcon.space: two mcons the rule apart
cell rule_mcon_space
sites 3
contact mcon (2, bot + 4)
contact mcon (2 + mcon.w + mcon.space, bot + 4)

# join both cuts on li1 and met1
rect li1 (1, bot + 3) (5, bot + 5)
rect met1 (1, bot + 3) (5, bot + 5)
