# tap.area: an n tap of least area, licon.w wide
cell rule_tap_area
sites 2

# contact the substrate tap
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + 4)

# hang the n tap from its implant's top edge, its length set by the area
let inset = overhang + sdm.enc_diff
tap n (3 - licon.w/2, top - inset - span(tap.area, licon.w)) (3 + licon.w/2, top - inset)
contact tap (3, top - inset - licon.tap_enc_end - licon.w/2)
