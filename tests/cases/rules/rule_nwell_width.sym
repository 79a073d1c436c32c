# nwell.width: a p diffusion that a well of least width would just hold
cell rule_nwell_width
sites 3

# The well is the template's, never the source's, so the rule only sizes
# the diffusion here and a tighter table leaves the well as it was.
diff p (1, well + nwell.enc_pdiff) (5, well + nwell.width - nwell.enc_pdiff)
