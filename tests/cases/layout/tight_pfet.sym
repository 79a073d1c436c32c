# tight_pfet
cell tight_pfet
sites 3
let edge = poly.space/2 + poly.endcap
let row = edge + W(MN1) + licon.poly_diff_space + licon.w/2
let ends = L(MN1)/2 + licon.gate_space + licon.w + licon.diff_enc

# the pull-up keeps 5 nm to spare, so licon.poly_pdiff_space 10 nm wider stops folsa gen
diff n (3 - ends, bot + edge) (3 + ends, bot + edge + W(MN1))
gate MN1 (3, bot + edge)
contact poly (1, bot + row)
diff p (3 - ends, top - min(edge + W(MP1), height - row - licon.w/2 - licon.poly_pdiff_space)) (3 + ends, top - edge)
gate MP1 (3, top - edge - W(MP1))
