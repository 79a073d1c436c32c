# narrow_nfet_long
cell narrow_nfet_long
sites 3
diff n (3 - L(MN1) - licon.gate_space - licon.w - licon.diff_enc, bot + poly.space/2 + poly.endcap) (3 + L(MN1) + licon.gate_space + licon.w + licon.diff_enc, bot + poly.space/2 + poly.endcap + W(MN1))
gate MN1 (3, bot + poly.space/2 + poly.endcap)
