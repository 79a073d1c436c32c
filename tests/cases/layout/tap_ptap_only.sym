# tap_ptap_only
cell tap_ptap_only
schematic tap_ptap_only.cdl
sites 1

# substrate tap under VGND
tap p (1 - licon.w/2, bot + overhang + sdm.enc_diff) (1 + licon.w/2, well - nwell.space_ptap)
contact tap (1, bot + overhang + sdm.enc_diff + licon.tap_enc_end + licon.w/2)
rect li1 (1 - licon.w/2, bot) (1 + licon.w/2, bot + overhang + sdm.enc_diff + licon.tap_enc_end + licon.w/2)
