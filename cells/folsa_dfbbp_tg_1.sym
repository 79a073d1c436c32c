# folsa_dfbbp_tg_1
cell folsa_dfbbp_tg_1
schematic folsa_dfbbp_tg_1.cdl
sites 32
port CLK input
port D input
port RESET_B input
port SET_B input
port Q output
port Q_N output

# Blocks from left to right; most gate pads sit in the breaks between them:
#   A   D and CLK inverters                 a0 + 0..4
#   XM  master gates MN4/MP9, MN9/MP4       a0 + xm + 3..7
#   B   clkp inverter                       a0 + xm + xb + 6..8
#   R   NAND m3 and NAND s2                 a0 + xm + xr + 6..14
#   XS  slave gates MN10/MP15, MN15/MP10    a0 + xm + xr + rx + 14..18
#   S   NAND m2 and NAND s3                 a0 + xm + xr + rx + xs + 18..26
#   OUT Q and Q_N inverters                 a0 + xm + xr + rx + xs + so + 26..30
# Tracks: 3 and top - 3 at the contacts, 5, 7 and top - 5 between.
#
# XS sits between R and S so that the clocks end before S and only s2 and
# s3 cross S and OUT. Every pin then keeps a track free of other nets' met1
# for a router's via: D, CLK and the outputs on 7, RESET_B on top - 5 and
# SET_B on 5 and 7.
let edge = poly.space/2 + poly.endcap
let diff_end = licon.w/2 + licon.diff_enc
let under_pin = li.w/2 + li.space + li.enc_licon_end + licon.w/2
let clear = li.w + li.space
let step = mcon.w + 2*met1.enc_mcon_end + met1.space
let rise = mcon.w + 2*met1.enc_mcon + met1.space
let jog = mcon.w/2 + met1.enc_mcon_end + met1.space + met1.w/2

# Block origins. A's diffusion starts half a spacing from the side; every break
# after A is as narrow as its pads allow, so the blocks from XM on sit off
# the half-site grid and their pins reach a track over a stub of li1.
let a0 = diff.space/2 + diff_end
let pad_gap = licon.w + 2*licon.poly_enc + poly.space
let xm = licon.poly_enc + licon.w/2 + licon.poly_enc_end + poly.space + licon.w/2 + licon.poly_enc + clear
let xb = clear + licon.w/2 + licon.poly_enc + poly.space + L(MN2)/2
let xr = xb + clear + licon.w/2 + licon.poly_enc_end + poly.space + licon.w/2 + licon.poly_enc + clear
let npc_gap = licon.w + 2*npc.enc_licon + npc.space
let rx = clear + npc_gap + clear
let xs = step + clear + clear + clear
let so = clear + step + clear
let nwin = edge + W(MN11) + licon.poly_diff_space + licon.w/2
let pwin = edge + W(MP11) + licon.poly_pdiff_space + licon.w/2
let owin = edge + W(MN17) + licon.poly_diff_space + licon.w/2

# A: dn | D | rails | CLK | clkn. Both drains leave their gate columns free
# in the band: dn joins its n and p drains on metal, clkn in the break.
diff n (left + a0 - diff_end, bot + edge) (4 + a0 + diff_end, bot + edge + W(MN3))
diff p (left + a0 - diff_end, top - edge - W(MP3)) (4 + a0 + diff_end, top - edge)
gate MN3 (1 + a0, bot + edge)
gate MP3 (1 + a0, top - edge - W(MP3))
gate MN1 (3 + a0, bot + edge)
gate MP1 (3 + a0, top - edge - W(MP1))
wire poly (1 + a0, bot + edge + W(MN3)) (1 + a0, top - edge - W(MP3))
wire poly (3 + a0, bot + edge + W(MN1)) (3 + a0, top - edge - W(MP1))
contact diff (left + a0, 5 - under_pin)
contact diff (left + a0, top - 5 + under_pin)
contact mcon (left + a0, 3) h
contact mcon (left + a0, top - 3) h
contact diff (2 + a0, 5 - under_pin)
rect li1 (2 + a0 - licon.w/2, bot) (2 + a0 + licon.w/2, 5 - under_pin)
contact diff (2 + a0, top - 5 + under_pin)
rect li1 (2 + a0 - licon.w/2, top - 5 + under_pin) (2 + a0 + licon.w/2, top)

# inputs D and CLK on their own columns, the CLK pad turned to clear D's
contact poly (1 + a0, 7)
rect li1 (left + li.space/2, 7 - li.w/2) (1 + a0, 7 + li.w/2)
pin D (1, 7)
contact poly (3 + a0 + licon.poly_enc, 7) h
rect li1 (3 + a0 + licon.poly_enc, 7 - li.w/2) (5 + li.w/2, 7 + li.w/2)
pin CLK (5, 7)

# clkn: drains under and over the CLK pad, joined at C1's pad in the break.
# The lower run goes on to XM's L column, where clkn meets met1.
contact diff (4 + a0, 5 - under_pin)
contact diff (4 + a0, top - 5 + under_pin)
rect li1 (4 + a0 - licon.w/2, 5 - under_pin) (4 + a0 + licon.w/2, 5 + li.w/2)
rect li1 (4 + a0 - licon.w/2, 5 - li.w/2) (3 + a0 + xm + licon.w/2, 5 + li.w/2)
rect li1 (4 + a0 - licon.w/2, top - 5 - li.w/2) (4 + a0 + licon.w/2, top - 5 + under_pin)
rect li1 (4 + a0 - licon.w/2, top - 5 - li.w/2) (3 + a0 + xm - clear + li.w/2, top - 5 + li.w/2)
rect li1 (3 + a0 + xm - clear - li.w/2, 5 - li.w/2) (3 + a0 + xm - clear + li.w/2, top - 5 + li.w/2)
contact poly (3 + a0 + xm - clear, 7)

# XM: L (dn | m3) | C1 clkn | M m1 | C2 clkp | R (m3 | dn)
diff n (3 + a0 + xm - diff_end, bot + edge) (7 + a0 + xm + diff_end, bot + edge + W(MN4))
diff p (3 + a0 + xm - diff_end, top - edge - W(MP4)) (7 + a0 + xm + diff_end, top - edge)
gate MN4 (4 + a0 + xm, bot + edge)
gate MP9 (4 + a0 + xm, top - edge - W(MP9))
gate MN9 (6 + a0 + xm, bot + edge)
gate MP4 (6 + a0 + xm, top - edge - W(MP4))
wire poly (4 + a0 + xm, bot + edge + W(MN4)) (4 + a0 + xm, top - edge - W(MP9))
wire poly (6 + a0 + xm, bot + edge + W(MN9)) (6 + a0 + xm, top - edge - W(MP4))
wire poly (4 + a0 + xm, 7) (3 + a0 + xm - clear, 7)
wire poly (6 + a0 + xm, 7) (7 + a0 + xm + clear, 7)
contact diff (3 + a0 + xm, 5 - under_pin)
contact diff (3 + a0 + xm, top - 5 + under_pin)
contact diff (5 + a0 + xm, 5 - under_pin)
contact diff (5 + a0 + xm, top - 5 + under_pin)
rect li1 (5 + a0 + xm - licon.w/2, 5 - under_pin) (5 + a0 + xm + licon.w/2, top - 5 + under_pin)
contact diff (7 + a0 + xm, 5 - under_pin)
contact diff (7 + a0 + xm, top - 5 + under_pin)

# m3: the L column's p drain on top - 5 and the R column's n drain on the
# middle track, joined on top - 5 and on over B. The middle track then
# carries no met1 from the CLK pin to the R column.
rect li1 (3 + a0 + xm - licon.w/2, top - 5 - li.w/2) (3 + a0 + xm + licon.w/2, top - 5 + under_pin)
rect li1 (7 + a0 + xm - licon.w/2, 5 - under_pin) (7 + a0 + xm + licon.w/2, 7 + li.w/2)
contact mcon (3 + a0 + xm, top - 5) h
contact mcon (7 + a0 + xm, 7) h
wire met1 (7 + a0 + xm, 7) (7 + a0 + xm + jog, 7) (7 + a0 + xm + jog, top - 5)
wire met1 (3 + a0 + xm, top - 5) (7 + a0 + xm + xr, top - 5)

# dn: L bottom and R top back to the D inverter's drains. The riser that
# joins the two runs stands one via pad right of the D pin, so that a
# router's vias on D and CLK both clear it, and the pads are filled out to
# it to leave no met1 notch.
contact mcon (3 + a0 + xm, 3) h
wire met1 (left + a0, 3) (3 + a0 + xm, 3)
contact mcon (7 + a0 + xm, top - 3) h
wire met1 (left + a0, top - 3) (7 + a0 + xm, top - 3)
wire met1 (1 + clear, 3) (1 + clear, top - 3)
rect met1 (left + a0, 3 - mcon.w/2 - met1.enc_mcon) (1 + clear, 3 + mcon.w/2 + met1.enc_mcon)
rect met1 (left + a0, top - 3 - mcon.w/2 - met1.enc_mcon) (1 + clear, top - 3 + mcon.w/2 + met1.enc_mcon)

# m1 along the bottom track to its pad between XS and S
contact mcon (5 + a0 + xm, 3) h
wire met1 (5 + a0 + xm, 3) (18 + a0 + xm + xr + rx + step + clear + clear, 3)

# C2's pad on clkp's join in the break after XM
contact poly (7 + a0 + xm + clear, 7)

# clkn from A's drains over INV2's pad to the slave gate's pad after XS.
# The first contact sits on XM's L column, well clear of a router's via on
# the CLK pin. It is raised one pad pitch above dn's contact there, so its
# pad stands a little above the clkn track.
contact mcon (3 + a0 + xm, 3 + rise) h
contact mcon (6 + a0 + xm + xb + clear, 5) h
wire met1 (3 + a0 + xm, 5) (18 + a0 + xm + xr + rx + step, 5)

# B: clkp | clkn gate | rails. clkp's drains meet C2's pad in the break,
# which leaves the gate column free for INV2's own pad.
diff n (6 + a0 + xm + xb - diff_end, bot + edge) (8 + a0 + xm + xb + diff_end, bot + edge + W(MN2))
diff p (6 + a0 + xm + xb - diff_end, top - edge - W(MP2)) (8 + a0 + xm + xb + diff_end, top - edge)
gate MN2 (7 + a0 + xm + xb, bot + edge)
gate MP2 (7 + a0 + xm + xb, top - edge - W(MP2))
wire poly (7 + a0 + xm + xb, bot + edge + W(MN2)) (7 + a0 + xm + xb, top - edge - W(MP2))
contact diff (6 + a0 + xm + xb, 5 - under_pin)
contact diff (6 + a0 + xm + xb, top - 5 + under_pin)
rect li1 (6 + a0 + xm + xb - licon.w/2, 5 - under_pin) (6 + a0 + xm + xb + licon.w/2, 5 + li.w/2)
rect li1 (7 + a0 + xm + clear - li.w/2, 5 - li.w/2) (6 + a0 + xm + xb + licon.w/2, 5 + li.w/2)
rect li1 (6 + a0 + xm + xb - licon.w/2, top - 5 - li.w/2) (6 + a0 + xm + xb + licon.w/2, top - 5 + under_pin)
rect li1 (7 + a0 + xm + clear - li.w/2, top - 5 - li.w/2) (7 + a0 + xm + xb + li.w/2, top - 5 + li.w/2)
rect li1 (7 + a0 + xm + clear - li.w/2, 5 - li.w/2) (7 + a0 + xm + clear + li.w/2, top - 5 + li.w/2)
contact diff (8 + a0 + xm + xb, 5 - under_pin)
rect li1 (8 + a0 + xm + xb - licon.w/2, bot) (8 + a0 + xm + xb + licon.w/2, 5 - under_pin)
contact diff (8 + a0 + xm + xb, top - 5 + under_pin)
rect li1 (8 + a0 + xm + xb - licon.w/2, top - 5 + under_pin) (8 + a0 + xm + xb + licon.w/2, top)

# INV2's pad beside its gate, down to the clkn track
contact poly (6 + a0 + xm + xb + clear, 7) h
rect li1 (6 + a0 + xm + xb + clear - li.w/2, 5 - li.w/2) (6 + a0 + xm + xb + clear + li.w/2, 7)

# clkp from the p drain on the top track to the slave gate's pad before XS
contact mcon (6 + a0 + xm + xb, top - 3) h
wire met1 (6 + a0 + xm + xb, top - 3) (14 + a0 + xm + xr + clear, top - 3)

# R: NAND m3 and NAND s2 on one ground, RESET_B shared
#   n: m3 | m2 | - | RESET_B | G | RESET_B | - | s1 | s2
#   p: V  | m2 | m3 | RESET_B | V | RESET_B | s2 | s1 | V
diff n (6 + a0 + xm + xr - diff_end, bot + edge) (14 + a0 + xm + xr + diff_end, bot + edge + W(MN7))
diff p (6 + a0 + xm + xr - diff_end, top - edge - W(MP7)) (14 + a0 + xm + xr + diff_end, top - edge)
gate MN7 (7 + a0 + xm + xr, bot + edge)
gate MP7 (7 + a0 + xm + xr, top - edge - W(MP7))
gate MN8 (9 + a0 + xm + xr, bot + edge)
gate MP8 (9 + a0 + xm + xr, top - edge - W(MP8))
gate MN12 (11 + a0 + xm + xr, bot + edge)
gate MP12 (11 + a0 + xm + xr, top - edge - W(MP12))
gate MN11 (13 + a0 + xm + xr, bot + edge)
gate MP11 (13 + a0 + xm + xr, top - edge - W(MP11))
wire poly (7 + a0 + xm + xr, bot + edge + W(MN7)) (7 + a0 + xm + xr, top - edge - W(MP7))
wire poly (9 + a0 + xm + xr, bot + edge + W(MN8)) (9 + a0 + xm + xr, top - edge - W(MP8))
wire poly (11 + a0 + xm + xr, bot + edge + W(MN12)) (11 + a0 + xm + xr, top - edge - W(MP12))
wire poly (13 + a0 + xm + xr, bot + edge + W(MN11)) (13 + a0 + xm + xr, top - edge - W(MP11))
contact diff (6 + a0 + xm + xr, top - 5 + under_pin)
rect li1 (6 + a0 + xm + xr - licon.w/2, top - 5 + under_pin) (6 + a0 + xm + xr + licon.w/2, top)
contact diff (10 + a0 + xm + xr, 5 - under_pin)
rect li1 (10 + a0 + xm + xr - licon.w/2, bot) (10 + a0 + xm + xr + licon.w/2, 5 - under_pin)
contact diff (10 + a0 + xm + xr, top - 5 + under_pin)
rect li1 (10 + a0 + xm + xr - licon.w/2, top - 5 + under_pin) (10 + a0 + xm + xr + licon.w/2, top)
contact diff (14 + a0 + xm + xr, top - 5 + under_pin)
rect li1 (14 + a0 + xm + xr - licon.w/2, top - 5 + under_pin) (14 + a0 + xm + xr + licon.w/2, top)

# m3: n drain and p drain joined over the m2 gate
contact diff (6 + a0 + xm + xr, 5 - under_pin)
contact diff (8 + a0 + xm + xr, top - 5 + under_pin)
rect li1 (6 + a0 + xm + xr - licon.w/2, 5 - under_pin) (6 + a0 + xm + xr + licon.w/2, 5 + li.w/2)
rect li1 (6 + a0 + xm + xr - licon.w/2, 5 - li.w/2) (7 + a0 + xm + xr + li.w/2, 5 + li.w/2)
rect li1 (7 + a0 + xm + xr - li.w/2, 5 - li.w/2) (7 + a0 + xm + xr + li.w/2, top - 5 + li.w/2)
rect li1 (7 + a0 + xm + xr - li.w/2, top - 5 - li.w/2) (8 + a0 + xm + xr + licon.w/2, top - 5 + li.w/2)
rect li1 (8 + a0 + xm + xr - licon.w/2, top - 5 - li.w/2) (8 + a0 + xm + xr + licon.w/2, top - 5 + under_pin)
contact mcon (7 + a0 + xm + xr, top - 5) h

# s2: p drain and n drain joined over the s1 gate
contact diff (12 + a0 + xm + xr, top - 5 + under_pin)
contact diff (14 + a0 + xm + xr, 5 - under_pin)
rect li1 (14 + a0 + xm + xr - licon.w/2, 5 - under_pin) (14 + a0 + xm + xr + licon.w/2, 5 + li.w/2)
rect li1 (13 + a0 + xm + xr - li.w/2, 5 - li.w/2) (14 + a0 + xm + xr + licon.w/2, 5 + li.w/2)
rect li1 (13 + a0 + xm + xr - li.w/2, 5 - li.w/2) (13 + a0 + xm + xr + li.w/2, top - 5 + li.w/2)
rect li1 (12 + a0 + xm + xr - licon.w/2, top - 5 - li.w/2) (13 + a0 + xm + xr + li.w/2, top - 5 + li.w/2)
rect li1 (12 + a0 + xm + xr - licon.w/2, top - 5 - li.w/2) (12 + a0 + xm + xr + licon.w/2, top - 5 + under_pin)
contact mcon (13 + a0 + xm + xr, top - 5) h
wire met1 (13 + a0 + xm + xr, top - 5) (26 + a0 + xm + xr + rx + xs + clear, top - 5)

# RESET_B on the shared ground, with li1 up to top - 5 between the m3 and
# s2 contacts for a router's via
contact poly (10 + a0 + xm + xr, 7) h
wire poly (9 + a0 + xm + xr, 7) (11 + a0 + xm + xr, 7)
rect li1 (23 - li.w/2, 7 - li.w/2) (10 + a0 + xm + xr, 7 + li.w/2)
rect li1 (10 + a0 + xm + xr - li.w/2, 7) (10 + a0 + xm + xr + li.w/2, top - 5)
rect li1 (8 + a0 + xm + xr + licon.w/2 + li.space, top - 5 - li.w/2) (12 + a0 + xm + xr - licon.w/2 - li.space, top - 5 + li.w/2)
pin RESET_B (23, 7)

# m2 input: pad in the break after B, then on to XS and S
contact poly (6 + a0 + xm + xr - clear, 7)
wire poly (6 + a0 + xm + xr - clear, 7) (7 + a0 + xm + xr, 7)
contact mcon (6 + a0 + xm + xr - clear, 7) h
wire met1 (6 + a0 + xm + xr - clear, 7) (19 + a0 + xm + xr + rx + xs, 7)

# pads between R and XS at the edges of the diffusion window: clkp high for
# XS's first gate, s1 low for R's last gate. Their poly runs pass each
# other a window apart.
contact poly (14 + a0 + xm + xr + clear, top - pwin)
wire poly (15 + a0 + xm + xr + rx, top - pwin) (14 + a0 + xm + xr + clear, top - pwin)
rect li1 (14 + a0 + xm + xr + clear - li.w/2, top - pwin) (14 + a0 + xm + xr + clear + li.w/2, top - 3)
contact mcon (14 + a0 + xm + xr + clear, top - 3) h
contact poly (14 + a0 + xm + xr + clear + npc_gap, bot + nwin)
wire poly (13 + a0 + xm + xr, bot + nwin) (14 + a0 + xm + xr + clear + npc_gap, bot + nwin)

# s1 on li1 from R's pad over XS's L column to the M column
rect li1 (14 + a0 + xm + xr + clear + npc_gap - li.w/2, bot + nwin) (14 + a0 + xm + xr + clear + npc_gap + li.w/2, top - 5 + li.w/2)
rect li1 (14 + a0 + xm + xr + clear + npc_gap - li.w/2, top - 5 - li.w/2) (16 + a0 + xm + xr + rx, top - 5 + li.w/2)

# XS: L (m2 | s3) | C4 clkp | M s1 | C3 clkn | R (s3 | m2)
diff n (14 + a0 + xm + xr + rx - diff_end, bot + edge) (18 + a0 + xm + xr + rx + diff_end, bot + edge + W(MN10))
diff p (14 + a0 + xm + xr + rx - diff_end, top - edge - W(MP15)) (18 + a0 + xm + xr + rx + diff_end, top - edge)
gate MN10 (15 + a0 + xm + xr + rx, bot + edge)
gate MP15 (15 + a0 + xm + xr + rx, top - edge - W(MP15))
gate MN15 (17 + a0 + xm + xr + rx, bot + edge)
gate MP10 (17 + a0 + xm + xr + rx, top - edge - W(MP10))
wire poly (15 + a0 + xm + xr + rx, bot + edge + W(MN10)) (15 + a0 + xm + xr + rx, top - edge - W(MP15))
wire poly (17 + a0 + xm + xr + rx, bot + edge + W(MN15)) (17 + a0 + xm + xr + rx, top - edge - W(MP10))
contact diff (14 + a0 + xm + xr + rx, 5 - under_pin)
contact diff (14 + a0 + xm + xr + rx, top - 5 + under_pin)
contact diff (16 + a0 + xm + xr + rx, 5 - under_pin)
contact diff (16 + a0 + xm + xr + rx, top - 5 + under_pin)
rect li1 (16 + a0 + xm + xr + rx - licon.w/2, 5 - under_pin) (16 + a0 + xm + xr + rx + licon.w/2, top - 5 + under_pin)
contact diff (18 + a0 + xm + xr + rx, 5 - under_pin)
contact diff (18 + a0 + xm + xr + rx, top - 5 + under_pin)

# m2: up the L column and down the R column to the middle track
rect li1 (14 + a0 + xm + xr + rx - licon.w/2, 5 - under_pin) (14 + a0 + xm + xr + rx + licon.w/2, 7 + li.w/2)
contact mcon (14 + a0 + xm + xr + rx, 7) h
rect li1 (18 + a0 + xm + xr + rx - licon.w/2, 7 - li.w/2) (18 + a0 + xm + xr + rx + licon.w/2, top - 5 + under_pin)
contact mcon (18 + a0 + xm + xr + rx, 7) h

# s3: L top on the top track, R bottom up a riser of li1 in the next break
contact mcon (14 + a0 + xm + xr + rx, top - 3) h
wire met1 (14 + a0 + xm + xr + rx, top - 3) (30 + a0 + xm + xr + rx + xs + so + clear, top - 3)
rect li1 (18 + a0 + xm + xr + rx, 5 - under_pin - licon.w/2) (18 + a0 + xm + xr + rx + step + clear + li.w/2, 5 - under_pin + licon.w/2)
rect li1 (18 + a0 + xm + xr + rx + step + clear - li.w/2, 5 - under_pin - licon.w/2) (18 + a0 + xm + xr + rx + step + clear + li.w/2, top - 3)
contact mcon (18 + a0 + xm + xr + rx + step + clear, top - 3) h

# clkn pad of XS's second gate, past the R column
contact poly (18 + a0 + xm + xr + rx + step, bot + nwin)
wire poly (17 + a0 + xm + xr + rx, bot + nwin) (18 + a0 + xm + xr + rx + step, bot + nwin)
contact mcon (18 + a0 + xm + xr + rx + step, 5) h

# m1 pad for S's first gate, low in the break
contact poly (18 + a0 + xm + xr + rx + step + clear + clear, bot + nwin)
wire poly (18 + a0 + xm + xr + rx + step + clear + clear, bot + nwin) (19 + a0 + xm + xr + rx + xs, bot + nwin)
rect li1 (18 + a0 + xm + xr + rx + step + clear + clear - li.w/2, 3) (18 + a0 + xm + xr + rx + step + clear + clear + li.w/2, bot + nwin)
contact mcon (18 + a0 + xm + xr + rx + step + clear + clear, 3) h

# S: NAND m2 and NAND s3 on one ground, SET_B shared
#   n: m2 | m1 | - | SET_B | G | SET_B | - | s2 | s3
#   p: V  | m1 | m2 | SET_B | V | SET_B | s3 | s2 | V
diff n (18 + a0 + xm + xr + rx + xs - diff_end, bot + edge) (26 + a0 + xm + xr + rx + xs + diff_end, bot + edge + W(MN5))
diff p (18 + a0 + xm + xr + rx + xs - diff_end, top - edge - W(MP5)) (26 + a0 + xm + xr + rx + xs + diff_end, top - edge)
gate MN5 (19 + a0 + xm + xr + rx + xs, bot + edge)
gate MP5 (19 + a0 + xm + xr + rx + xs, top - edge - W(MP5))
gate MN6 (21 + a0 + xm + xr + rx + xs, bot + edge)
gate MP6 (21 + a0 + xm + xr + rx + xs, top - edge - W(MP6))
gate MN14 (23 + a0 + xm + xr + rx + xs, bot + edge)
gate MP14 (23 + a0 + xm + xr + rx + xs, top - edge - W(MP14))
gate MN13 (25 + a0 + xm + xr + rx + xs, bot + edge)
gate MP13 (25 + a0 + xm + xr + rx + xs, top - edge - W(MP13))
wire poly (19 + a0 + xm + xr + rx + xs, bot + edge + W(MN5)) (19 + a0 + xm + xr + rx + xs, top - edge - W(MP5))
wire poly (21 + a0 + xm + xr + rx + xs, bot + edge + W(MN6)) (21 + a0 + xm + xr + rx + xs, top - edge - W(MP6))
wire poly (23 + a0 + xm + xr + rx + xs, bot + edge + W(MN14)) (23 + a0 + xm + xr + rx + xs, top - edge - W(MP14))
wire poly (25 + a0 + xm + xr + rx + xs, bot + edge + W(MN13)) (25 + a0 + xm + xr + rx + xs, top - edge - W(MP13))
contact diff (18 + a0 + xm + xr + rx + xs, top - 5 + under_pin)
rect li1 (18 + a0 + xm + xr + rx + xs - licon.w/2, top - 5 + under_pin) (18 + a0 + xm + xr + rx + xs + licon.w/2, top)
contact diff (22 + a0 + xm + xr + rx + xs, 5 - under_pin)
rect li1 (22 + a0 + xm + xr + rx + xs - licon.w/2, bot) (22 + a0 + xm + xr + rx + xs + licon.w/2, 5 - under_pin)
contact diff (22 + a0 + xm + xr + rx + xs, top - 5 + under_pin)
rect li1 (22 + a0 + xm + xr + rx + xs - licon.w/2, top - 5 + under_pin) (22 + a0 + xm + xr + rx + xs + licon.w/2, top)
contact diff (26 + a0 + xm + xr + rx + xs, top - 5 + under_pin)
rect li1 (26 + a0 + xm + xr + rx + xs - licon.w/2, top - 5 + under_pin) (26 + a0 + xm + xr + rx + xs + licon.w/2, top)

# m2: n drain and p drain joined over the m1 gate
contact diff (18 + a0 + xm + xr + rx + xs, 5 - under_pin)
contact diff (20 + a0 + xm + xr + rx + xs, top - 5 + under_pin)
rect li1 (18 + a0 + xm + xr + rx + xs - licon.w/2, 5 - under_pin) (18 + a0 + xm + xr + rx + xs + licon.w/2, 5 + li.w/2)
rect li1 (18 + a0 + xm + xr + rx + xs - licon.w/2, 5 - li.w/2) (19 + a0 + xm + xr + rx + xs + li.w/2, 5 + li.w/2)
rect li1 (19 + a0 + xm + xr + rx + xs - li.w/2, 5 - li.w/2) (19 + a0 + xm + xr + rx + xs + li.w/2, top - 5 + li.w/2)
rect li1 (19 + a0 + xm + xr + rx + xs - li.w/2, top - 5 - li.w/2) (20 + a0 + xm + xr + rx + xs + licon.w/2, top - 5 + li.w/2)
rect li1 (20 + a0 + xm + xr + rx + xs - licon.w/2, top - 5 - li.w/2) (20 + a0 + xm + xr + rx + xs + licon.w/2, top - 5 + under_pin)
contact mcon (19 + a0 + xm + xr + rx + xs, 7) h

# s3: p drain and n drain joined over the s2 gate, then right under the s2 pad
contact diff (24 + a0 + xm + xr + rx + xs, top - 5 + under_pin)
contact diff (26 + a0 + xm + xr + rx + xs, 5 - under_pin)
rect li1 (26 + a0 + xm + xr + rx + xs - licon.w/2, 5 - under_pin) (26 + a0 + xm + xr + rx + xs + licon.w/2, 5 + li.w/2)
rect li1 (25 + a0 + xm + xr + rx + xs - li.w/2, 5 - li.w/2) (26 + a0 + xm + xr + rx + xs + clear + step + li.w/2, 5 + li.w/2)
rect li1 (25 + a0 + xm + xr + rx + xs - li.w/2, 5 - li.w/2) (25 + a0 + xm + xr + rx + xs + li.w/2, top - 5 + li.w/2)
rect li1 (24 + a0 + xm + xr + rx + xs - licon.w/2, top - 5 - li.w/2) (25 + a0 + xm + xr + rx + xs + li.w/2, top - 5 + li.w/2)
rect li1 (24 + a0 + xm + xr + rx + xs - licon.w/2, top - 5 - li.w/2) (24 + a0 + xm + xr + rx + xs + licon.w/2, top - 5 + under_pin)
rect li1 (26 + a0 + xm + xr + rx + xs + clear + step - li.w/2, 5 - li.w/2) (26 + a0 + xm + xr + rx + xs + clear + step + li.w/2, top - 3)
contact mcon (26 + a0 + xm + xr + rx + xs + clear + step, top - 3) h

# SET_B on the shared ground, with li1 along the middle track and down to
# the track below it for a router's via
contact poly (22 + a0 + xm + xr + rx + xs, 7) h
wire poly (21 + a0 + xm + xr + rx + xs, 7) (23 + a0 + xm + xr + rx + xs, 7)
rect li1 (19 + a0 + xm + xr + rx + xs + li.w/2 + li.space, 7 - li.w/2) (25 + a0 + xm + xr + rx + xs - li.w/2 - li.space, 7 + li.w/2)
rect li1 (22 + a0 + xm + xr + rx + xs - li.w/2, 5) (22 + a0 + xm + xr + rx + xs + li.w/2, 7)
rect li1 (19 + a0 + xm + xr + rx + xs + li.w/2 + li.space, 5 - li.w/2) (25 + a0 + xm + xr + rx + xs - li.w/2 - li.space, 5 + li.w/2)
pin SET_B (47, 7)

# s2 pad shared by S's last gate and the Q inverter
contact poly (26 + a0 + xm + xr + rx + xs + clear, 7) h
wire poly (25 + a0 + xm + xr + rx + xs, 7) (27 + a0 + xm + xr + rx + xs + so, 7)
rect li1 (26 + a0 + xm + xr + rx + xs + clear - li.w/2, 7) (26 + a0 + xm + xr + rx + xs + clear + li.w/2, top - 5)
contact mcon (26 + a0 + xm + xr + rx + xs + clear, top - 5) h

# OUT: Q | s2 | rails | s3 | Q_N. Both outputs reach the half-site lines
# beside their columns on three tracks.
diff n (26 + a0 + xm + xr + rx + xs + so - diff_end, bot + edge) (30 + a0 + xm + xr + rx + xs + so + diff_end, bot + edge + W(MN16))
diff p (26 + a0 + xm + xr + rx + xs + so - diff_end, top - edge - W(MP16)) (30 + a0 + xm + xr + rx + xs + so + diff_end, top - edge)
gate MN16 (27 + a0 + xm + xr + rx + xs + so, bot + edge)
gate MP16 (27 + a0 + xm + xr + rx + xs + so, top - edge - W(MP16))
gate MN17 (29 + a0 + xm + xr + rx + xs + so, bot + edge)
gate MP17 (29 + a0 + xm + xr + rx + xs + so, top - edge - W(MP17))
wire poly (27 + a0 + xm + xr + rx + xs + so, bot + edge + W(MN16)) (27 + a0 + xm + xr + rx + xs + so, top - edge - W(MP16))
wire poly (29 + a0 + xm + xr + rx + xs + so, bot + edge + W(MN17)) (29 + a0 + xm + xr + rx + xs + so, top - edge - W(MP17))
contact diff (26 + a0 + xm + xr + rx + xs + so, 5 - under_pin)
contact diff (26 + a0 + xm + xr + rx + xs + so, top - 5 + under_pin)
rect li1 (26 + a0 + xm + xr + rx + xs + so - licon.w/2, 5 - under_pin) (26 + a0 + xm + xr + rx + xs + so + licon.w/2, top - 5 + under_pin)
rect li1 (26 + a0 + xm + xr + rx + xs + so, 7 - li.w/2) (57 + li.w/2, 7 + li.w/2)
rect li1 (26 + a0 + xm + xr + rx + xs + so, 5 - li.w/2) (57 + li.w/2, 5 + li.w/2)
rect li1 (26 + a0 + xm + xr + rx + xs + so, top - 5 - li.w/2) (57 + li.w/2, top - 5 + li.w/2)
pin Q (57, 7)
contact diff (28 + a0 + xm + xr + rx + xs + so, 5 - under_pin)
rect li1 (28 + a0 + xm + xr + rx + xs + so - licon.w/2, bot) (28 + a0 + xm + xr + rx + xs + so + licon.w/2, 5 - under_pin)
contact diff (28 + a0 + xm + xr + rx + xs + so, top - 5 + under_pin)
rect li1 (28 + a0 + xm + xr + rx + xs + so - licon.w/2, top - 5 + under_pin) (28 + a0 + xm + xr + rx + xs + so + licon.w/2, top)
contact diff (30 + a0 + xm + xr + rx + xs + so, 5 - under_pin)
contact diff (30 + a0 + xm + xr + rx + xs + so, top - 5 + under_pin)
rect li1 (30 + a0 + xm + xr + rx + xs + so - licon.w/2, 5 - under_pin) (30 + a0 + xm + xr + rx + xs + so + licon.w/2, top - 5 + under_pin)
rect li1 (59 - li.w/2, 7 - li.w/2) (30 + a0 + xm + xr + rx + xs + so, 7 + li.w/2)
rect li1 (59 - li.w/2, 5 - li.w/2) (30 + a0 + xm + xr + rx + xs + so, 5 + li.w/2)
rect li1 (59 - li.w/2, top - 5 - li.w/2) (30 + a0 + xm + xr + rx + xs + so, top - 5 + li.w/2)
pin Q_N (59, 7)

# s3 pad right of Q_N, up to the s3 track
contact poly (30 + a0 + xm + xr + rx + xs + so + clear, bot + owin)
wire poly (29 + a0 + xm + xr + rx + xs + so, bot + owin) (30 + a0 + xm + xr + rx + xs + so + clear, bot + owin)
rect li1 (30 + a0 + xm + xr + rx + xs + so + clear - li.w/2, bot + owin) (30 + a0 + xm + xr + rx + xs + so + clear + li.w/2, top - 3)
contact mcon (30 + a0 + xm + xr + rx + xs + so + clear, top - 3) h
