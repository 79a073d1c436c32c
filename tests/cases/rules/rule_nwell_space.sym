# nwell.space: the template's well over a p diffusion
cell rule_nwell_space
sites 3

# No source draws a well, so nothing here can be placed at nwell.space.
diff p (1, well + nwell.enc_pdiff) (5, well + 3)
