# hvtp.enc_pfet: a pfet the rule above the high-Vt implant's lower edge
cell rule_hvtp_enc_pfet
sites 3
let reach = L(MP1)/2 + poly.diff_ext
diff p (3 - reach, well + hvtp.enc_pfet) (3 + reach, well + hvtp.enc_pfet + W(MP1))
gate MP1 (3, well + hvtp.enc_pfet)
