# nwell.enc_pdiff: a p diffusion the rule above the well edge
cell rule_nwell_enc_pdiff
sites 3
diff p (1, well + nwell.enc_pdiff) (5, well + 3)
