# licon.gate_space: diffusion contacts the rule from the gate
cell rule_licon_gate_space
sites 3
let base = poly.space/2 + poly.endcap
let reach = L(MN1)/2 + licon.gate_space + licon.w + licon.diff_enc
diff n (3 - reach, bot + base) (3 + reach, bot + base + W(MN1))
gate MN1 (3, bot + base)
contact diff (3 - L(MN1)/2 - licon.gate_space - licon.w/2, bot + base + W(MN1)/2)
contact diff (3 + L(MN1)/2 + licon.gate_space + licon.w/2, bot + base + W(MN1)/2)
