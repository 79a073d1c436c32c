# diff.fet_width_sc: a narrow nfet of least standard-cell width
cell rule_diff_fet_width_sc
sites 3
let reach = L(MN1)/2 + poly.diff_ext
diff n (3 - reach, bot + 2) (3 + reach, bot + 2 + W(MN1))
gate MN1 (3, bot + 2)
