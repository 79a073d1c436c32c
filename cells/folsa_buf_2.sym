# folsa_buf_2
cell folsa_buf_2
schematic folsa_buf_2.cdl
sites 5
port A input
port X output

# One diffusion a band, gates on columns 3, 5 and 7 and contacts on the
# even columns between them: n1 | A | rail | n1 | X | n1 | rail.
let edge = poly.space/2 + poly.endcap
let diff_end = licon.w/2 + licon.diff_enc
let ncontact = edge + W(MN1)/2
let pcontact = edge + licon.diff_enc_end + licon.w/2
let pitch = licon.w + licon.space
let row = edge + W(MN1) + licon.poly_diff_space + licon.w/2
let under_pin = li.w/2 + li.space + li.enc_licon_end + licon.w/2
let n1_bar = row + licon.w/2 + li.enc_licon_end + li.space
let pull_up = max(height - edge - W(MP1), row + licon.w/2 + licon.poly_pdiff_space)

# pull-downs
diff n (2 - diff_end, bot + edge) (8 + diff_end, bot + edge + W(MN1))
gate MN1 (3, bot + edge)
gate MN2 (5, bot + edge)
gate MN3 (7, bot + edge)

# pull-ups, hung from the top rail
# Their lower edge also keeps licon.9 to the poly contacts. A rule table that
# leaves too little room shortens the diffusion, and the compiler then
# refuses MP1 as narrower than its W rather than drawing a DRC error.
diff p (2 - diff_end, bot + pull_up) (8 + diff_end, top - edge)
gate MP1 (3, bot + pull_up)
gate MP2 (5, bot + pull_up)
gate MP3 (7, bot + pull_up)

# gate columns, with n1 joined across the second stage
wire poly (3, bot + edge + W(MN1)) (3, bot + pull_up)
wire poly (5, bot + edge + W(MN1)) (5, bot + pull_up)
wire poly (7, bot + edge + W(MN1)) (7, bot + pull_up)
wire poly (5, bot + row) (7, bot + row)

# rail contacts on columns 4 and 8
contact diff (4, 5 - under_pin)
rect li1 (4 - licon.w/2, bot) (4 + licon.w/2, 5 - under_pin)
contact diff (8, 5 - under_pin)
rect li1 (8 - licon.w/2, bot) (8 + licon.w/2, 5 - under_pin)
contact diff (4, top - pcontact)
rect li1 (4 - licon.w/2, top - pcontact) (4 + licon.w/2, top)
contact diff (8, top - pcontact)
contact diff (8, top - pcontact - pitch)
rect li1 (8 - licon.w/2, top - pcontact - pitch) (8 + licon.w/2, top)

# input A: contact left of its column, between the n1 strip and bar
contact poly (1 + li.w/2 + li.space + licon.w/2, bot + row)
rect li1 (1 + li.w/2 + li.space, 5 - li.w/2) (3 + li.w/2, bot + row)
pin A (3, 5)

# n1: first-stage drains, round the input on the left, to the second stage's gates
contact diff (2, 5 - under_pin)
contact diff (2, top - pcontact) h
contact diff (2, top - pcontact - pitch)
rect li1 (1 - li.w/2, 5 - under_pin - licon.w/2 - li.enc_licon_end) (2 + licon.w/2, 5 - li.w/2 - li.space)
rect li1 (1 - li.w/2, 5 - under_pin - licon.w/2) (1 + li.w/2, bot + n1_bar + li.w)
rect li1 (1 - li.w/2, bot + n1_bar) (5 + licon.w/2, bot + n1_bar + li.w)
rect li1 (2 - licon.w/2, bot + n1_bar) (2 + licon.w/2, top - pcontact)
contact poly (5, bot + row)
rect li1 (5 - licon.w/2, bot + row) (5 + licon.w/2, bot + n1_bar + li.w)

# output X: shared drains on column 6, joined right of the n1 contact
# The lower contact is centred on the pull-down, not kept under the pin row
# like the others. The strip above it moves sideways with li.space, and a
# contact that also moved down would shift a corner of the net both ways.
contact diff (6, bot + ncontact)
contact diff (6, top - pcontact) h
rect li1 (5 + licon.w/2 + li.space, bot + ncontact) (5 + licon.w/2 + li.space + li.w, top - pcontact + licon.w/2)
rect li1 (5 + licon.w/2 + li.space, 7 - li.w/2) (7 + li.w/2, 7 + li.w/2)
pin X (7, 7)
