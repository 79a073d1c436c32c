# contact_past_width: folsa_inv_1 with a diffusion contact past the cell's right edge
cell contact_past_width
schematic contact_past_width.cdl
sites 3
port A input
port Y output

# pull-down, source on the left
diff n (3 - L(MN1)/2 - licon.gate_space - licon.w - licon.diff_enc, bot + poly.space/2 + poly.endcap) (3 + L(MN1)/2 + licon.gate_space + licon.w + licon.diff_enc, bot + poly.space/2 + poly.endcap + W(MN1))
gate MN1 (3, bot + poly.space/2 + poly.endcap)
contact diff (3 - L(MN1)/2 - licon.gate_space - licon.w/2, bot + poly.space/2 + poly.endcap + W(MN1)/2)
contact diff (3 + L(MN1)/2 + licon.gate_space + licon.w/2, bot + poly.space/2 + poly.endcap + W(MN1)/2)
rect li1 (3 - L(MN1)/2 - licon.gate_space - licon.w, bot) (3 - L(MN1)/2 - licon.gate_space, bot + poly.space/2 + poly.endcap + W(MN1)/2)

# pull-up, hung from the top rail
# Its lower edge also keeps licon.9 to the input contact. A rule table that
# leaves too little room shortens the diffusion, and the compiler then
# refuses MP1 as narrower than its W rather than drawing a DRC error.
let pull_up = max(height - poly.space/2 - poly.endcap - W(MP1), poly.space/2 + poly.endcap + W(MN1) + licon.poly_diff_space + licon.w + licon.poly_pdiff_space)
diff p (3 - L(MP1)/2 - licon.gate_space - licon.w - licon.diff_enc, bot + pull_up) (3 + L(MP1)/2 + licon.gate_space + licon.w + licon.diff_enc, top - poly.space/2 - poly.endcap)
gate MP1 (3, bot + pull_up)
contact diff (3 - L(MP1)/2 - licon.gate_space - licon.w/2, top - poly.space/2 - poly.endcap - licon.diff_enc_end - licon.w/2)
contact diff (3 - L(MP1)/2 - licon.gate_space - licon.w/2, top - poly.space/2 - poly.endcap - licon.diff_enc_end - licon.w/2 - licon.w - licon.space)
contact diff (13 + L(MP1)/2 + licon.gate_space + licon.w/2, top - poly.space/2 - poly.endcap - licon.diff_enc_end - licon.w/2) h
contact diff (3 + L(MP1)/2 + licon.gate_space + licon.w/2, top - poly.space/2 - poly.endcap - licon.diff_enc_end - licon.w/2 - licon.w - licon.space) h
rect li1 (3 - L(MP1)/2 - licon.gate_space - licon.w, top - poly.space/2 - poly.endcap - licon.diff_enc_end - licon.w - licon.w - licon.space) (3 - L(MP1)/2 - licon.gate_space, top)

# input A: the poly contact keeps poly and NPC half a spacing from the side
contact poly (left + npc.space/2 + npc.enc_licon + licon.w/2, bot + poly.space/2 + poly.endcap + W(MN1) + licon.poly_diff_space + licon.w/2)
wire poly width licon.w + 2*licon.poly_enc_end (left + npc.space/2 + npc.enc_licon + licon.w/2, bot + poly.space/2 + poly.endcap + W(MN1) + licon.poly_diff_space + licon.w/2) (3, bot + poly.space/2 + poly.endcap + W(MN1) + licon.poly_diff_space + licon.w/2)
wire poly (3, bot + poly.space/2 + poly.endcap + W(MN1)) (3, bot + pull_up)
rect li1 (1 - li.w/2, bot + poly.space/2 + poly.endcap + W(MN1) + licon.poly_diff_space - li.enc_licon_end) (left + npc.space/2 + npc.enc_licon + licon.w, 7 + li.w/2)
pin A (1, 7)

# output Y joins both drains
rect li1 (3 + L(MN1)/2 + licon.gate_space, bot + poly.space/2 + poly.endcap + W(MN1)/2 - licon.w/2) (5 + li.w/2, top - poly.space/2 - poly.endcap - licon.diff_enc_end)
pin Y (5, 7)
