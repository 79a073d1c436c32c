# contact_over_well: folsa_dfbbp_tg_1 with a diffusion contact over the well alone
cell contact_over_well
schematic contact_over_well.cdl
sites 33
port CLK input
port D input
port RESET_B input
port SET_B input
port Q output
port Q_N output

# Blocks from left to right; most gate pads sit in the breaks between them:
#   A   D and CLK inverters                 a0 + 0..4
#   XM  master gates MN4/MP9, MN9/MP4       xm_at + 3..7
#   B   clkp inverter                       15..17
#   R   NAND m3 and NAND s2                 21..29
#   XS  slave gates MN10/MP15, MN15/MP10    35..39
#   S   NAND m2 and NAND s3                 46..54
#   OUT Q and Q_N inverters                 59..63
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

# Block places. A starts half a diffusion spacing from the side and XM a
# whole number of half sites after it. The blocks from B on stand on grid
# columns of their own, and each break holds more than its pads need, so a
# rule 10 nm wider moves no block. A shift grows from zero only when a rule
# table leaves a break too narrow.
let a0 = diff.space/2 + diff_end

# least room from one block to the next
let xm = licon.poly_enc + licon.w/2 + licon.poly_enc_end + poly.space + licon.w/2 + licon.poly_enc + clear
let c2_back = licon.w/2 + licon.poly_enc + poly.space + L(MN2)/2
let xb = clear + c2_back
let xr = xb + clear + licon.w/2 + licon.poly_enc_end + poly.space + licon.w/2 + licon.poly_enc + clear
let npc_gap = licon.w + 2*npc.enc_licon + npc.space
let rx = clear + npc_gap + clear
let xs = step + clear + clear + clear
let so = clear + step + clear
let nwin = edge + W(MN11) + licon.poly_diff_space + licon.w/2
let pwin = edge + W(MP11) + licon.poly_pdiff_space + licon.w/2
let owin = edge + W(MN17) + licon.poly_diff_space + licon.w/2

# block places and the shifts that a wider table would need
let xm_at = a0 + max(4*grid.x, xm)
let b_shift = max(9*grid.x, xm_at + xb) - 9*grid.x
let r_shift = max(6*grid.x, b_shift + xr - xb) - 6*grid.x
let xs_shift = max(6*grid.x, r_shift + rx) - 6*grid.x
let s_shift = max(7*grid.x, xs_shift + xs) - 7*grid.x
let out_shift = max(5*grid.x, s_shift + so) - 5*grid.x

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
rect li1 (1 - li.w/2, 7 - li.w/2) (1 + a0, 7 + li.w/2)
pin D (1, 7)
contact poly (3 + a0 + licon.poly_enc, 7) h
rect li1 (3 + a0 + licon.poly_enc, 7 - li.w/2) (5 + li.w/2, 7 + li.w/2)
pin CLK (5, 7)

# clkn: drains under and over the CLK pad, joined at C1's pad in the break.
# The lower run goes on to XM's L column, where clkn meets met1.
contact diff (4 + a0, 5 - under_pin)
contact diff (4 + a0, top - 5 + under_pin)
rect li1 (4 + a0 - licon.w/2, 5 - under_pin) (4 + a0 + licon.w/2, 5 + li.w/2)
rect li1 (4 + a0 - licon.w/2, 5 - li.w/2) (3 + xm_at + licon.w/2, 5 + li.w/2)
rect li1 (4 + a0 - licon.w/2, top - 5 - li.w/2) (4 + a0 + licon.w/2, top - 5 + under_pin)
rect li1 (4 + a0 - licon.w/2, top - 5 - li.w/2) (3 + xm_at - clear + li.w/2, top - 5 + li.w/2)
rect li1 (3 + xm_at - clear - li.w/2, 5 - li.w/2) (3 + xm_at - clear + li.w/2, top - 5 + li.w/2)
contact poly (3 + xm_at - clear, 7)

# XM: L (dn | m3) | C1 clkn | M m1 | C2 clkp | R (m3 | dn)
diff n (3 + xm_at - diff_end, bot + edge) (7 + xm_at + diff_end, bot + edge + W(MN4))
diff p (3 + xm_at - diff_end, top - edge - W(MP4)) (7 + xm_at + diff_end, top - edge)
gate MN4 (4 + xm_at, bot + edge)
gate MP9 (4 + xm_at, top - edge - W(MP9))
gate MN9 (6 + xm_at, bot + edge)
gate MP4 (6 + xm_at, top - edge - W(MP4))
wire poly (4 + xm_at, bot + edge + W(MN4)) (4 + xm_at, top - edge - W(MP9))
wire poly (6 + xm_at, bot + edge + W(MN9)) (6 + xm_at, top - edge - W(MP4))
wire poly (4 + xm_at, 7) (3 + xm_at - clear, 7)
wire poly (6 + xm_at, 7) (16 + b_shift - c2_back, 7)
contact diff (3 + xm_at, 5 - under_pin)
contact diff (3 + xm_at, top - 5 + under_pin)
contact diff (5 + xm_at, 5 - under_pin)
contact diff (5 + xm_at, top - 5 + under_pin)
rect li1 (5 + xm_at - licon.w/2, 5 - under_pin) (5 + xm_at + licon.w/2, top - 5 + under_pin)
contact diff (7 + xm_at, 5 - under_pin)
contact diff (7 + xm_at, top - 5 + under_pin)

# m3: the L column's p drain on top - 5 and the R column's n drain on the
# middle track, joined on top - 5 and on over B. The middle track then
# carries no met1 from the CLK pin to the R column.
rect li1 (3 + xm_at - licon.w/2, top - 5 - li.w/2) (3 + xm_at + licon.w/2, top - 5 + under_pin)
rect li1 (7 + xm_at - licon.w/2, 5 - under_pin) (7 + xm_at + licon.w/2, 7 + li.w/2)
contact mcon (3 + xm_at, top - 5) h
contact mcon (7 + xm_at, 7) h
wire met1 (7 + xm_at, 7) (7 + xm_at + jog, 7) (7 + xm_at + jog, top - 5)
wire met1 (3 + xm_at, top - 5) (22 + r_shift, top - 5)

# dn: L bottom and R top back to the D inverter's drains. The riser that
# joins the two runs stands one via pad right of the D pin, so that a
# router's vias on D and CLK both clear it, and the pads are filled out to
# it to leave no met1 notch.
contact mcon (3 + xm_at, 3) h
wire met1 (left + a0, 3) (3 + xm_at, 3)
contact mcon (7 + xm_at, top - 3) h
wire met1 (left + a0, top - 3) (7 + xm_at, top - 3)
wire met1 (1 + clear, 3) (1 + clear, top - 3)
rect met1 (left + a0, 3 - mcon.w/2 - met1.enc_mcon) (1 + clear, 3 + mcon.w/2 + met1.enc_mcon)
rect met1 (left + a0, top - 3 - mcon.w/2 - met1.enc_mcon) (1 + clear, top - 3 + mcon.w/2 + met1.enc_mcon)

# m1 along the bottom track to its pad between XS and S
contact mcon (5 + xm_at, 3) h
wire met1 (5 + xm_at, 3) (46 + s_shift - clear, 3)

# C2's pad on clkp's join in the break after XM
contact poly (16 + b_shift - c2_back, 7)

# clkn from A's drains over INV2's pad to the slave gate's pad after XS.
# The first contact sits on XM's L column, well clear of a router's via on
# the CLK pin. It is raised one pad pitch above dn's contact there, so its
# pad stands a little above the clkn track.
contact mcon (3 + xm_at, 3 + rise) h
contact mcon (15 + b_shift + clear, 5) h
wire met1 (3 + xm_at, 5) (39 + xs_shift + step, 5)

# B: clkp | clkn gate | rails. clkp's drains meet C2's pad in the break,
# which leaves the gate column free for INV2's own pad.
diff n (15 + b_shift - diff_end, bot + edge) (17 + b_shift + diff_end, bot + edge + W(MN2))
diff p (15 + b_shift - diff_end, top - edge - W(MP2)) (17 + b_shift + diff_end, top - edge)
gate MN2 (16 + b_shift, bot + edge)
gate MP2 (16 + b_shift, top - edge - W(MP2))
wire poly (16 + b_shift, bot + edge + W(MN2)) (16 + b_shift, top - edge - W(MP2))
contact diff (15 + b_shift, 5 - under_pin)
contact diff (15 + b_shift, top - 5 + under_pin)
rect li1 (15 + b_shift - licon.w/2, 5 - under_pin) (15 + b_shift + licon.w/2, 5 + li.w/2)
rect li1 (16 + b_shift - c2_back - li.w/2, 5 - li.w/2) (15 + b_shift + licon.w/2, 5 + li.w/2)
rect li1 (15 + b_shift - licon.w/2, top - 5 - li.w/2) (15 + b_shift + licon.w/2, top - 5 + under_pin)
rect li1 (16 + b_shift - c2_back - li.w/2, top - 5 - li.w/2) (16 + b_shift + li.w/2, top - 5 + li.w/2)
rect li1 (16 + b_shift - c2_back - li.w/2, 5 - li.w/2) (16 + b_shift - c2_back + li.w/2, top - 5 + li.w/2)
contact diff (17 + b_shift, 5 - under_pin)
rect li1 (17 + b_shift - licon.w/2, bot) (17 + b_shift + licon.w/2, 5 - under_pin)
contact diff (17 + b_shift, top - 5 + under_pin)
rect li1 (17 + b_shift - licon.w/2, top - 5 + under_pin) (17 + b_shift + licon.w/2, top)

# INV2's pad beside its gate, down to the clkn track
contact poly (15 + b_shift + clear, 7) h
rect li1 (15 + b_shift + clear - li.w/2, 5 - li.w/2) (15 + b_shift + clear + li.w/2, 7)

# clkp from the p drain on the top track to the slave gate's pad before XS
contact mcon (15 + b_shift, top - 3) h
wire met1 (15 + b_shift, top - 3) (29 + r_shift + clear, top - 3)

# R: NAND m3 and NAND s2 on one ground, RESET_B shared
#   n: m3 | m2 | - | RESET_B | G | RESET_B | - | s1 | s2
#   p: V  | m2 | m3 | RESET_B | V | RESET_B | s2 | s1 | V
diff n (21 + r_shift - diff_end, bot + edge) (29 + r_shift + diff_end, bot + edge + W(MN7))
diff p (21 + r_shift - diff_end, top - edge - W(MP7)) (29 + r_shift + diff_end, top - edge)
gate MN7 (22 + r_shift, bot + edge)
gate MP7 (22 + r_shift, top - edge - W(MP7))
gate MN8 (24 + r_shift, bot + edge)
gate MP8 (24 + r_shift, top - edge - W(MP8))
gate MN12 (26 + r_shift, bot + edge)
gate MP12 (26 + r_shift, top - edge - W(MP12))
gate MN11 (28 + r_shift, bot + edge)
gate MP11 (28 + r_shift, top - edge - W(MP11))
wire poly (22 + r_shift, bot + edge + W(MN7)) (22 + r_shift, top - edge - W(MP7))
wire poly (24 + r_shift, bot + edge + W(MN8)) (24 + r_shift, top - edge - W(MP8))
wire poly (26 + r_shift, bot + edge + W(MN12)) (26 + r_shift, top - edge - W(MP12))
wire poly (28 + r_shift, bot + edge + W(MN11)) (28 + r_shift, top - edge - W(MP11))
contact diff (21 + r_shift, top - 5 + under_pin)
rect li1 (21 + r_shift - licon.w/2, top - 5 + under_pin) (21 + r_shift + licon.w/2, top)
contact diff (25 + r_shift, 5 - under_pin)
rect li1 (25 + r_shift - licon.w/2, bot) (25 + r_shift + licon.w/2, 5 - under_pin)
contact diff (25 + r_shift, top - 5 + under_pin)
rect li1 (25 + r_shift - licon.w/2, top - 5 + under_pin) (25 + r_shift + licon.w/2, top)
contact diff (29 + r_shift, top - 5 + under_pin)
rect li1 (29 + r_shift - licon.w/2, top - 5 + under_pin) (29 + r_shift + licon.w/2, top)

# m3: n drain and p drain joined over the m2 gate
contact diff (21 + r_shift, 5 - under_pin)
contact diff (23 + r_shift, top - 5 + under_pin)
rect li1 (21 + r_shift - licon.w/2, 5 - under_pin) (21 + r_shift + licon.w/2, 5 + li.w/2)
rect li1 (21 + r_shift - licon.w/2, 5 - li.w/2) (22 + r_shift + li.w/2, 5 + li.w/2)
rect li1 (22 + r_shift - li.w/2, 5 - li.w/2) (22 + r_shift + li.w/2, top - 5 + li.w/2)
rect li1 (22 + r_shift - li.w/2, top - 5 - li.w/2) (23 + r_shift + licon.w/2, top - 5 + li.w/2)
rect li1 (23 + r_shift - licon.w/2, top - 5 - li.w/2) (23 + r_shift + licon.w/2, top - 5 + under_pin)
contact mcon (22 + r_shift, top - 5) h

# s2: p drain and n drain joined over the s1 gate
contact diff (27 + r_shift, top - 5 + under_pin)
contact diff (29 + r_shift, 5 - under_pin)
rect li1 (29 + r_shift - licon.w/2, 5 - under_pin) (29 + r_shift + licon.w/2, 5 + li.w/2)
rect li1 (28 + r_shift - li.w/2, 5 - li.w/2) (29 + r_shift + licon.w/2, 5 + li.w/2)
rect li1 (28 + r_shift - li.w/2, 5 - li.w/2) (28 + r_shift + li.w/2, top - 5 + li.w/2)
rect li1 (27 + r_shift - licon.w/2, top - 5 - li.w/2) (28 + r_shift + li.w/2, top - 5 + li.w/2)
rect li1 (27 + r_shift - licon.w/2, top - 5 - li.w/2) (27 + r_shift + licon.w/2, top - 5 + under_pin)
contact mcon (28 + r_shift, top - 5) h
wire met1 (28 + r_shift, top - 5) (54 + s_shift + clear, top - 5)

# RESET_B on the shared ground, with li1 up to top - 5 between the m3 and
# s2 contacts for a router's via
contact poly (25 + r_shift, 7) h
wire poly (24 + r_shift, 7) (26 + r_shift, 7)
rect li1 (25 + r_shift - li.w/2, 7) (25 + r_shift + li.w/2, top - 5)
rect li1 (23 + r_shift + licon.w/2 + li.space, top - 5 - li.w/2) (27 + r_shift - licon.w/2 - li.space, top - 5 + li.w/2)
pin RESET_B (25, 7)

# m2 input: pad in the break after B, then on to XS and S
contact poly (21 + r_shift - clear, 7)
wire poly (21 + r_shift - clear, 7) (22 + r_shift, 7)
contact mcon (21 + r_shift - clear, 7) h
wire met1 (21 + r_shift - clear, 7) (47 + s_shift, 7)

# pads between R and XS at the edges of the diffusion window: clkp high for
# XS's first gate, s1 low for R's last gate. Their poly runs pass each
# other a window apart.
contact poly (29 + r_shift + clear, top - pwin)
wire poly (36 + xs_shift, top - pwin) (29 + r_shift + clear, top - pwin)
rect li1 (29 + r_shift + clear - li.w/2, top - pwin) (29 + r_shift + clear + li.w/2, top - 3)
contact mcon (29 + r_shift + clear, top - 3) h
contact poly (29 + r_shift + clear + npc_gap, bot + nwin)
wire poly (28 + r_shift, bot + nwin) (29 + r_shift + clear + npc_gap, bot + nwin)

# s1 on li1 from R's pad over XS's L column to the M column
rect li1 (29 + r_shift + clear + npc_gap - li.w/2, bot + nwin) (29 + r_shift + clear + npc_gap + li.w/2, top - 5 + li.w/2)
rect li1 (29 + r_shift + clear + npc_gap - li.w/2, top - 5 - li.w/2) (37 + xs_shift, top - 5 + li.w/2)

# XS: L (m2 | s3) | C4 clkp | M s1 | C3 clkn | R (s3 | m2)
diff n (35 + xs_shift - diff_end, bot + edge) (39 + xs_shift + diff_end, bot + edge + W(MN10))
diff p (35 + xs_shift - diff_end, top - edge - W(MP15)) (39 + xs_shift + diff_end, top - edge)
gate MN10 (36 + xs_shift, bot + edge)
gate MP15 (36 + xs_shift, top - edge - W(MP15))
gate MN15 (38 + xs_shift, bot + edge)
gate MP10 (38 + xs_shift, top - edge - W(MP10))
wire poly (36 + xs_shift, bot + edge + W(MN10)) (36 + xs_shift, top - edge - W(MP15))
wire poly (38 + xs_shift, bot + edge + W(MN15)) (38 + xs_shift, top - edge - W(MP10))
contact diff (35 + xs_shift, 5 - under_pin)
contact diff (35 + xs_shift, top - 5 + under_pin)
contact diff (37 + xs_shift, 5 - under_pin)
contact diff (37 + xs_shift, top - 5 + under_pin)
rect li1 (37 + xs_shift - licon.w/2, 5 - under_pin) (37 + xs_shift + licon.w/2, top - 5 + under_pin)
contact diff (39 + xs_shift, 5 - under_pin)
contact diff (39 + xs_shift, top - 5 + under_pin)

# m2: up the L column and down the R column to the middle track
rect li1 (35 + xs_shift - licon.w/2, 5 - under_pin) (35 + xs_shift + licon.w/2, 7 + li.w/2)
contact mcon (35 + xs_shift, 7) h
rect li1 (39 + xs_shift - licon.w/2, 7 - li.w/2) (39 + xs_shift + licon.w/2, top - 5 + under_pin)
contact mcon (39 + xs_shift, 7) h

# s3: L top on the top track, R bottom up a riser of li1 in the next break
contact mcon (35 + xs_shift, top - 3) h
wire met1 (35 + xs_shift, top - 3) (63 + out_shift + clear, top - 3)
rect li1 (39 + xs_shift, 3 - li.w/2) (39 + xs_shift + step + clear + li.w/2, 3 + li.w/2)
rect li1 (39 + xs_shift + step + clear - li.w/2, 3 - li.w/2) (39 + xs_shift + step + clear + li.w/2, top - 3)
contact mcon (39 + xs_shift + step + clear, top - 3) h

# clkn pad of XS's second gate, past the R column
contact poly (39 + xs_shift + step, bot + nwin)
wire poly (38 + xs_shift, bot + nwin) (39 + xs_shift + step, bot + nwin)
contact mcon (39 + xs_shift + step, 5) h

# m1 pad for S's first gate, low in the break
contact poly (46 + s_shift - clear, bot + nwin)
wire poly (46 + s_shift - clear, bot + nwin) (47 + s_shift, bot + nwin)
rect li1 (46 + s_shift - clear - li.w/2, 3) (46 + s_shift - clear + li.w/2, bot + nwin)
contact mcon (46 + s_shift - clear, 3) h

# S: NAND m2 and NAND s3 on one ground, SET_B shared
#   n: m2 | m1 | - | SET_B | G | SET_B | - | s2 | s3
#   p: V  | m1 | m2 | SET_B | V | SET_B | s3 | s2 | V
diff n (46 + s_shift - diff_end, bot + edge) (54 + s_shift + diff_end, bot + edge + W(MN5))
diff p (46 + s_shift - diff_end, top - edge - W(MP5)) (54 + s_shift + diff_end, top - edge)
gate MN5 (47 + s_shift, bot + edge)
gate MP5 (47 + s_shift, top - edge - W(MP5))
gate MN6 (49 + s_shift, bot + edge)
gate MP6 (49 + s_shift, top - edge - W(MP6))
gate MN14 (51 + s_shift, bot + edge)
gate MP14 (51 + s_shift, top - edge - W(MP14))
gate MN13 (53 + s_shift, bot + edge)
gate MP13 (53 + s_shift, top - edge - W(MP13))
wire poly (47 + s_shift, bot + edge + W(MN5)) (47 + s_shift, top - edge - W(MP5))
wire poly (49 + s_shift, bot + edge + W(MN6)) (49 + s_shift, top - edge - W(MP6))
wire poly (51 + s_shift, bot + edge + W(MN14)) (51 + s_shift, top - edge - W(MP14))
wire poly (53 + s_shift, bot + edge + W(MN13)) (53 + s_shift, top - edge - W(MP13))
contact diff (46 + s_shift, top - 5 + under_pin)
rect li1 (46 + s_shift - licon.w/2, top - 5 + under_pin) (46 + s_shift + licon.w/2, top)
contact diff (50 + s_shift, 5 - under_pin)
rect li1 (50 + s_shift - licon.w/2, bot) (50 + s_shift + licon.w/2, 5 - under_pin)
contact diff (50 + s_shift, top - 5 + under_pin)
rect li1 (50 + s_shift - licon.w/2, top - 5 + under_pin) (50 + s_shift + licon.w/2, top)
contact diff (54 + s_shift, top - 5 + under_pin)
rect li1 (54 + s_shift - licon.w/2, top - 5 + under_pin) (54 + s_shift + licon.w/2, top)

# m2: n drain and p drain joined over the m1 gate
contact diff (46 + s_shift, 5 - under_pin)
contact diff (43 + s_shift, top - 5 + under_pin)
rect li1 (46 + s_shift - licon.w/2, 5 - under_pin) (46 + s_shift + licon.w/2, 5 + li.w/2)
rect li1 (46 + s_shift - licon.w/2, 5 - li.w/2) (47 + s_shift + li.w/2, 5 + li.w/2)
rect li1 (47 + s_shift - li.w/2, 5 - li.w/2) (47 + s_shift + li.w/2, top - 5 + li.w/2)
rect li1 (47 + s_shift - li.w/2, top - 5 - li.w/2) (48 + s_shift + licon.w/2, top - 5 + li.w/2)
rect li1 (48 + s_shift - licon.w/2, top - 5 - li.w/2) (48 + s_shift + licon.w/2, top - 5 + under_pin)
contact mcon (47 + s_shift, 7) h

# s3: p drain and n drain joined over the s2 gate, then right under the s2 pad
contact diff (52 + s_shift, top - 5 + under_pin)
contact diff (54 + s_shift, 5 - under_pin)
rect li1 (54 + s_shift - licon.w/2, 5 - under_pin) (54 + s_shift + licon.w/2, 5 + li.w/2)
rect li1 (53 + s_shift - li.w/2, 5 - li.w/2) (54 + s_shift + clear + step + li.w/2, 5 + li.w/2)
rect li1 (53 + s_shift - li.w/2, 5 - li.w/2) (53 + s_shift + li.w/2, top - 5 + li.w/2)
rect li1 (52 + s_shift - licon.w/2, top - 5 - li.w/2) (53 + s_shift + li.w/2, top - 5 + li.w/2)
rect li1 (52 + s_shift - licon.w/2, top - 5 - li.w/2) (52 + s_shift + licon.w/2, top - 5 + under_pin)
rect li1 (54 + s_shift + clear + step - li.w/2, 5 - li.w/2) (54 + s_shift + clear + step + li.w/2, top - 3)
contact mcon (54 + s_shift + clear + step, top - 3) h

# SET_B on the shared ground, with li1 along the middle track and down to
# the track below it for a router's via
contact poly (50 + s_shift, 7) h
wire poly (49 + s_shift, 7) (51 + s_shift, 7)
rect li1 (47 + s_shift + li.w/2 + li.space, 7 - li.w/2) (53 + s_shift - li.w/2 - li.space, 7 + li.w/2)
rect li1 (50 + s_shift - li.w/2, 5) (50 + s_shift + li.w/2, 7)
rect li1 (47 + s_shift + li.w/2 + li.space, 5 - li.w/2) (53 + s_shift - li.w/2 - li.space, 5 + li.w/2)
pin SET_B (51, 7)

# s2 pad shared by S's last gate and the Q inverter
contact poly (54 + s_shift + clear, 7) h
wire poly (53 + s_shift, 7) (60 + out_shift, 7)
rect li1 (54 + s_shift + clear - li.w/2, 7) (54 + s_shift + clear + li.w/2, top - 5)
contact mcon (54 + s_shift + clear, top - 5) h

# OUT: Q | s2 | rails | s3 | Q_N. Both outputs reach the half-site lines
# beside their columns on three tracks.
diff n (59 + out_shift - diff_end, bot + edge) (63 + out_shift + diff_end, bot + edge + W(MN16))
diff p (59 + out_shift - diff_end, top - edge - W(MP16)) (63 + out_shift + diff_end, top - edge)
gate MN16 (60 + out_shift, bot + edge)
gate MP16 (60 + out_shift, top - edge - W(MP16))
gate MN17 (62 + out_shift, bot + edge)
gate MP17 (62 + out_shift, top - edge - W(MP17))
wire poly (60 + out_shift, bot + edge + W(MN16)) (60 + out_shift, top - edge - W(MP16))
wire poly (62 + out_shift, bot + edge + W(MN17)) (62 + out_shift, top - edge - W(MP17))
contact diff (59 + out_shift, 5 - under_pin)
contact diff (59 + out_shift, top - 5 + under_pin)
rect li1 (59 + out_shift - licon.w/2, 5 - under_pin) (59 + out_shift + licon.w/2, top - 5 + under_pin)
pin Q (59, 7)
contact diff (61 + out_shift, 5 - under_pin)
rect li1 (61 + out_shift - licon.w/2, bot) (61 + out_shift + licon.w/2, 5 - under_pin)
contact diff (61 + out_shift, top - 5 + under_pin)
rect li1 (61 + out_shift - licon.w/2, top - 5 + under_pin) (61 + out_shift + licon.w/2, top)
contact diff (63 + out_shift, 5 - under_pin)
contact diff (63 + out_shift, top - 5 + under_pin)
rect li1 (63 + out_shift - licon.w/2, 5 - under_pin) (63 + out_shift + licon.w/2, top - 5 + under_pin)
pin Q_N (63, 7)

# s3 pad right of Q_N, up to the s3 track
contact poly (63 + out_shift + clear, bot + owin)
wire poly (62 + out_shift, bot + owin) (63 + out_shift + clear, bot + owin)
rect li1 (63 + out_shift + clear - li.w/2, bot + owin) (63 + out_shift + clear + li.w/2, top - 3)
contact mcon (63 + out_shift + clear, top - 3) h
