# poly.space_tap: poly the rule beside an n tap
cell rule_poly_space_tap
sites 2

# contact the substrate tap
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + 4)

# contact the n tap
let low = sdm.space + sdm.enc_diff
let inset = overhang + sdm.enc_diff
tap n (1 - licon.w/2, well + low) (1 + licon.w/2, top - inset)
contact tap (1, top - inset - licon.tap_enc_end - licon.w/2)

# run poly along the n tap's right side
rect poly (1 + licon.w/2 + poly.space_tap, well + low) (1 + licon.w/2 + poly.space_tap + poly.width, top - inset)
