# diff.fet_width: an nfet of least model width
cell rule_diff_fet_width
sites 3
let reach = L(MN1)/2 + poly.diff_ext
diff n (3 - reach, bot + 2) (3 + reach, bot + 2 + W(MN1))
gate MN1 (3, bot + 2)
