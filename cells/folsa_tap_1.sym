# folsa_tap_1
cell folsa_tap_1
schematic folsa_tap_1.cdl
sites 1

# substrate tap under VGND
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + overhang + sdm.enc_diff + licon.tap_enc_end + licon.w/2)
rect li1 (1 - licon.w/2, bot) (1 + licon.w/2, bot + overhang + sdm.enc_diff + licon.tap_enc_end + licon.w/2)

# well tap under VPWR
tap n (1 - licon.w/2, well + sdm.space + sdm.enc_diff) (1 + licon.w/2, top - overhang - sdm.enc_diff)
contact tap (1, top - overhang - sdm.enc_diff - licon.tap_enc_end - licon.w/2)
rect li1 (1 - licon.w/2, top - overhang - sdm.enc_diff - licon.tap_enc_end - licon.w/2) (1 + licon.w/2, top)
