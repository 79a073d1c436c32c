# second_cell
cell second_cell
sites 3
cell second_cell
diff n (3 - L(MN1)/2 - licon.gate_space - licon.w - licon.diff_enc, bot + poly.space/2 + poly.endcap) (3 + L(MN1)/2 + licon.gate_space + licon.w + licon.diff_enc, bot + poly.space/2 + poly.endcap + W(MN1))
gate MN1 (3, bot + poly.space/2 + poly.endcap)
