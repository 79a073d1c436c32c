# contact_across_edge: folsa_conb_1 with a diffusion contact across the cell's left edge
cell contact_across_edge
schematic contact_across_edge.cdl
sites 4
port HI output
port LO output

# Column 3 carries n1 to MNA and MPH, column 5 carries n2 to MNL and MPB.
# The rails share the middle contacts: n1 | n1 | VGND | n2 | LO below,
# HI | n1 | VPWR | n2 | n2 above.
let edge = poly.space/2 + poly.endcap
let diff_end = licon.w/2 + licon.diff_enc
let ncontact = edge + W(MNA)/2
let pcontact = edge + W(MPH)/2
let row = edge + W(MNA) + licon.poly_diff_space + licon.w/2

# pull-downs
diff n (2 - diff_end, bot + edge) (6 + diff_end, bot + edge + W(MNA))
gate MNA (3, bot + edge)
gate MNL (5, bot + edge)

# pull-ups, hung from the top rail
diff p (2 - diff_end, top - edge - W(MPH)) (6 + diff_end, top - edge)
gate MPH (3, top - edge - W(MPH))
gate MPB (5, top - edge - W(MPB))

# gate columns
wire poly (3, bot + edge + W(MNA)) (3, top - edge - W(MPH))
wire poly (5, bot + edge + W(MNL)) (5, top - edge - W(MPB))

# rail contacts on the shared sources
contact diff (0, bot + ncontact)
rect li1 (4 - licon.w/2, bot) (4 + licon.w/2, bot + ncontact)
contact diff (4, top - pcontact)
rect li1 (4 - licon.w/2, top - pcontact) (4 + licon.w/2, top)

# n1: MNA's drain to its own gate
contact diff (2, bot + ncontact)
contact poly (2, bot + row) h
wire poly (2, bot + row) (3, bot + row)
rect li1 (2 - licon.w/2, bot + ncontact) (2 + licon.w/2, bot + row)

# n2: MPB's drain to its own gate
contact diff (6, top - pcontact)
contact poly (6, bot + row) h
wire poly (5, bot + row) (6, bot + row)
rect li1 (6 - licon.w/2, bot + row) (6 + licon.w/2, top - pcontact)

# output HI from MPH's drain
contact diff (2, top - pcontact)
rect li1 (1 - li.w/2, top - 3 - li.w/2) (2 + licon.w/2, top - 3 + li.w/2)
rect li1 (2 - licon.w/2, top - 3) (2 + licon.w/2, top - pcontact)
pin HI (1, top - 3)

# output LO from MNL's drain
contact diff (6, bot + ncontact)
rect li1 (6 - licon.w/2, 3 - li.w/2) (7 + li.w/2, 3 + li.w/2)
pin LO (7, 3)
