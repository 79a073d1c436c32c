# contact_off_diffusion
cell contact_off_diffusion
sites 1

# the lower cut one grid step above its tap
let low = overhang + sdm.enc_diff
let high = overhang + sdm.enc_diff + licon.w
tap p (1 - licon.w/2, bot + low) (1 + licon.w/2, bot + high)
contact diff (1, bot + low + licon.w/2 + mfg.grid)
tap n (1 - licon.w/2, top - high) (1 + licon.w/2, top - low)
contact tap (1, top - low - licon.w/2)
