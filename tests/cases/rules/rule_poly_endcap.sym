# poly.endcap: an nfet whose gate runs the rule past the diffusion
cell rule_poly_endcap
sites 3
let reach = L(MN1)/2 + poly.diff_ext
diff n (3 - reach, bot + 2) (3 + reach, bot + 2 + W(MN1))
gate MN1 (3, bot + 2)
