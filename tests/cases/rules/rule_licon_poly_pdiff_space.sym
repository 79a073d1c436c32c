# licon.poly_pdiff_space: a poly contact the rule beside a p diffusion
cell rule_licon_poly_pdiff_space
sites 3
diff p (1, well + nwell.enc_pdiff) (3, well + 2 + nwell.enc_pdiff)
contact poly (3 + licon.poly_pdiff_space + licon.w/2, well + 1 + nwell.enc_pdiff)
