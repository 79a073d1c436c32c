# nwell.space_ndiff: an n diffusion the rule below the well edge
cell rule_nwell_space_ndiff
sites 3
diff n (1, bot + 2) (5, well - nwell.space_ndiff)
