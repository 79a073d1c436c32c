# second_schematic
cell second_schematic
schematic second_schematic.cdl
sites 3
schematic wrong_width.cdl
diff n (3 - L(MN1)/2 - licon.gate_space - licon.w - licon.diff_enc, bot + poly.space/2 + poly.endcap) (3 + L(MN1)/2 + licon.gate_space + licon.w + licon.diff_enc, bot + poly.space/2 + poly.endcap + W(MN1))
gate MN1 (3, bot + poly.space/2 + poly.endcap)
