# licon.tap_enc_end: a tap contact the rule inside the n tap's lower end
cell rule_licon_tap_enc_end
sites 2

# contact the substrate tap well inside its ends
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + 4)

# contact the n tap the rule above its lower end
let low = sdm.space + sdm.enc_diff
tap n (3 - licon.w/2, well + low) (3 + licon.w/2, top - overhang - sdm.enc_diff)
contact tap (3, well + low + licon.tap_enc_end + licon.w/2)
