# sdm.space: a tap whose n implant starts the rule above the well edge
cell rule_sdm_space
sites 2

# contact the substrate tap
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + 4)

# bring the n tap down to its implant's lower edge
let low = sdm.space + sdm.enc_diff
tap n (3 - licon.w/2, well + low) (3 + licon.w/2, top - overhang - sdm.enc_diff)
contact tap (3, top - overhang - sdm.enc_diff - licon.tap_enc_end - licon.w/2)
