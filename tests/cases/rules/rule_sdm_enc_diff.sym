# sdm.enc_diff: an n diffusion the rule inside the implant's right edge
cell rule_sdm_enc_diff
sites 3
diff n (right - 2, bot + 2) (right - sdm.enc_diff, bot + 4)
