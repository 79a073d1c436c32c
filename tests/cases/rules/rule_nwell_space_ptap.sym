# nwell.space_ptap: a substrate tap the rule below the well edge
cell rule_nwell_space_ptap
sites 2
tap p (3 - licon.w/2, bot + 2) (3 + licon.w/2, well - nwell.space_ptap)
contact tap (3, bot + 4)
