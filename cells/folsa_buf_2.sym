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
let pcontact = edge + licon.diff_enc_end + licon.w/2
let pitch = licon.w + licon.space
let row = edge + W(MN1) + licon.poly_diff_space + licon.w/2
let under_pin = li.w/2 + li.space + li.enc_licon_end + licon.w/2
let n1_bar = row + licon.w/2 + li.space
let detour = li.space/2

# pull-downs
diff n (2 - diff_end, bot + edge) (8 + diff_end, bot + edge + W(MN1))
gate MN1 (3, bot + edge)
gate MN2 (5, bot + edge)
gate MN3 (7, bot + edge)

# pull-ups, hung from the top rail
diff p (2 - diff_end, top - edge - W(MP1)) (8 + diff_end, top - edge)
gate MP1 (3, top - edge - W(MP1))
gate MP2 (5, top - edge - W(MP1))
gate MP3 (7, top - edge - W(MP1))

# gate columns, with n1 joined across the second stage
wire poly (3, bot + edge + W(MN1)) (3, top - edge - W(MP1))
wire poly (5, bot + edge + W(MN1)) (5, top - edge - W(MP1))
wire poly (7, bot + edge + W(MN1)) (7, top - edge - W(MP1))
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

# input A: contact left of its column, under the n1 bar
contact poly (left + detour + li.w + li.space + li.enc_licon_end + licon.w/2, bot + row) h
rect li1 (left + detour + li.w + li.space, 5 - li.w/2) (3 + li.w/2, bot + row + licon.w/2)
pin A (3, 5)

# n1: first-stage drains, round the input on the left, to the second stage's gates
contact diff (2, 5 - under_pin)
contact diff (2, top - pcontact) h
contact diff (2, top - pcontact - pitch)
rect li1 (left + detour, 5 - under_pin - licon.w/2 - li.enc_licon_end) (2 + licon.w/2, 5 - li.w/2 - li.space)
rect li1 (left + detour, 5 - under_pin - licon.w/2) (left + detour + li.w, bot + n1_bar + li.w)
rect li1 (left + detour, bot + n1_bar) (5 + licon.w/2, bot + n1_bar + li.w)
rect li1 (2 - licon.w/2, bot + n1_bar) (2 + licon.w/2, top - pcontact)
contact poly (5, bot + row)
rect li1 (5 - licon.w/2, bot + row) (5 + licon.w/2, bot + n1_bar + li.w)

# output X: shared drains on column 6, joined right of the n1 contact
contact diff (6, 5 - under_pin)
contact diff (6, top - pcontact) h
rect li1 (5 + licon.w/2 + li.space, 5 - under_pin) (5 + licon.w/2 + li.space + li.w, top - pcontact + licon.w/2)
rect li1 (5 + licon.w/2 + li.space, 7 - li.w/2) (7 + li.w/2, 7 + li.w/2)
pin X (7, 7)
