# nwell.enc_ntap: an n tap as near the well edge as the compiler lets it
cell rule_nwell_enc_ntap
sites 2

# contact the substrate tap
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + 4)

# A tap's n implant starts sdm.space above the well edge, so the n tap
# can't come down to nwell.enc_ntap and the rule never binds.
let low = max(nwell.enc_ntap, sdm.space + sdm.enc_diff)
tap n (3 - licon.w/2, well + low) (3 + licon.w/2, top - overhang - sdm.enc_diff)
contact tap (3, top - overhang - sdm.enc_diff - licon.tap_enc_end - licon.w/2)
