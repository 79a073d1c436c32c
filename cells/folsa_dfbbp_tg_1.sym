# folsa_dfbbp_tg_1
cell folsa_dfbbp_tg_1
schematic folsa_dfbbp_tg_1.cdl
sites 33
port CLK input
port D input
port RESET_B input
port SET_B input
port Q output
port Q_N output

# Blocks from left to right; most gate pads sit in the breaks between them:
#   A   D and CLK inverters          2..6
#   XM  master gates MN4/MP9, MN9/MP4 9..13
#   B   clkp inverter                17..19
#   R   NAND m3 and NAND s2          22..30
#   S   NAND m2 and NAND s3          36..44
#   OUT Q and Q_N inverters          49..53
#   XS  slave gates MN10/MP15, MN15/MP10 59..63
# Tracks: 3 and top - 3 at the contacts, 5, 7 and top - 5 between.
let edge = poly.space/2 + poly.endcap
let diff_end = licon.w/2 + licon.diff_enc
let under_pin = li.w/2 + li.space + li.enc_licon_end + licon.w/2
let low = edge + W(MN4) + poly.space_diff + poly.width/2
let clear = li.w + li.space
let step = mcon.w + 2*met1.enc_mcon_end + met1.space
let jog = mcon.w/2 + met1.enc_mcon_end + met1.space + met1.w/2

# A: dn | D | rails | CLK | clkn. Both drains leave their gate columns free
# in the band: dn joins its n and p drains on metal, clkn in the break.
diff n (2 - diff_end, bot + edge) (6 + diff_end, bot + edge + W(MN3))
diff p (2 - diff_end, top - edge - W(MP3)) (6 + diff_end, top - edge)
gate MN3 (3, bot + edge)
gate MP3 (3, top - edge - W(MP3))
gate MN1 (5, bot + edge)
gate MP1 (5, top - edge - W(MP1))
wire poly (3, bot + edge + W(MN3)) (3, top - edge - W(MP3))
wire poly (5, bot + edge + W(MN1)) (5, top - edge - W(MP1))
contact diff (2, 5 - under_pin)
contact diff (2, top - 5 + under_pin)
contact mcon (2, 3) h
contact mcon (2, top - 3) h
wire met1 (2, 3) (2, top - 3)
contact diff (4, 5 - under_pin)
rect li1 (4 - licon.w/2, bot) (4 + licon.w/2, 5 - under_pin)
contact diff (4, top - 5 + under_pin)
rect li1 (4 - licon.w/2, top - 5 + under_pin) (4 + licon.w/2, top)

# inputs D and CLK on their own columns, the CLK pad turned to clear D's
contact poly (3, 7)
pin D (3, 7)
contact poly (5 + licon.poly_enc, 7) h
pin CLK (5, 7)

# clkn: drains under and over the CLK pad, joined at C1's pad in the break
contact diff (6, 5 - under_pin)
contact diff (6, top - 5 + under_pin)
rect li1 (6 - licon.w/2, 5 - under_pin) (6 + licon.w/2, 5 + li.w/2)
rect li1 (6 - licon.w/2, 5 - li.w/2) (6 + clear + li.w/2, 5 + li.w/2)
rect li1 (6 - licon.w/2, top - 5 - li.w/2) (6 + licon.w/2, top - 5 + under_pin)
rect li1 (6 - licon.w/2, top - 5 - li.w/2) (6 + clear + li.w/2, top - 5 + li.w/2)
rect li1 (6 + clear - li.w/2, 5 - li.w/2) (6 + clear + li.w/2, top - 5 + li.w/2)
contact poly (6 + clear, 7)

# XM: L (dn | m3) | C1 clkn | M m1 | C2 clkp | R (m3 | dn)
diff n (9 - diff_end, bot + edge) (13 + diff_end, bot + edge + W(MN4))
diff p (9 - diff_end, top - edge - W(MP4)) (13 + diff_end, top - edge)
gate MN4 (10, bot + edge)
gate MP9 (10, top - edge - W(MP9))
gate MN9 (12, bot + edge)
gate MP4 (12, top - edge - W(MP4))
wire poly (10, bot + edge + W(MN4)) (10, top - edge - W(MP9))
wire poly (12, bot + edge + W(MN9)) (12, top - edge - W(MP4))
wire poly (10, 7) (6 + clear, 7)
wire poly (12, top - low) (15, top - low)
contact diff (9, 5 - under_pin)
contact diff (9, top - 5 + under_pin)
contact diff (11, 5 - under_pin)
contact diff (11, top - 5 + under_pin)
rect li1 (11 - licon.w/2, 5 - under_pin) (11 + licon.w/2, top - 5 + under_pin)
contact diff (13, 5 - under_pin)
contact diff (13, top - 5 + under_pin)

# m3: down the L column and up the R column, then over B on the top track
rect li1 (9 - licon.w/2, 7 - li.w/2) (9 + licon.w/2, top - 5 + under_pin)
rect li1 (13 - licon.w/2, 5 - under_pin) (13 + licon.w/2, 7 + li.w/2)
contact mcon (9, 7) h
contact mcon (13, 7) h
wire met1 (9, 7) (13 + jog, 7) (13 + jog, top - 3) (24, top - 3)

# dn: L bottom and R top back to the D inverter's drains
contact mcon (9, 3) h
wire met1 (2, 3) (9, 3)
contact mcon (13, top - 3) h
wire met1 (2, top - 3) (13, top - 3)

# m1 along the bottom track to its pad between R and S
contact mcon (11, 3) h
wire met1 (11, 3) (32, 3)

# C2 high pad tied to B's clkp strap, INV2 low pad
contact poly (15, top - low)
rect li1 (15, top - low - li.w/2) (17, top - low + li.w/2)
contact poly (15, bot + low)
wire poly (15, bot + low) (18, bot + low)

# clkn from A's drains over INV2's pad to the slave gates
contact mcon (6, 5) h
contact mcon (15, 5) h
wire met1 (6, 5) (63, 5)

# B: clkp | clkn gate | rails
diff n (17 - diff_end, bot + edge) (19 + diff_end, bot + edge + W(MN2))
diff p (17 - diff_end, top - edge - W(MP2)) (19 + diff_end, top - edge)
gate MN2 (18, bot + edge)
gate MP2 (18, top - edge - W(MP2))
wire poly (18, bot + edge + W(MN2)) (18, top - edge - W(MP2))
contact diff (17, 5 - under_pin)
contact diff (17, top - 5 + under_pin)
rect li1 (17 - licon.w/2, 5 - under_pin) (17 + licon.w/2, top - 5 + under_pin)
contact diff (19, 5 - under_pin)
rect li1 (19 - licon.w/2, bot) (19 + licon.w/2, 5 - under_pin)
contact diff (19, top - 5 + under_pin)
rect li1 (19 - licon.w/2, top - 5 + under_pin) (19 + licon.w/2, top)

# clkp to the slave gates
contact mcon (17, top - 5) h
wire met1 (17, top - 5) (59 - step, top - 5)

# R: NAND m3 and NAND s2 on one ground, RESET_B shared
#   n: m3 | m2 | - | RESET_B | G | RESET_B | - | s1 | s2
#   p: V  | m2 | m3 | RESET_B | V | RESET_B | s2 | s1 | V
diff n (22 - diff_end, bot + edge) (30 + diff_end, bot + edge + W(MN7))
diff p (22 - diff_end, top - edge - W(MP7)) (30 + diff_end, top - edge)
gate MN7 (23, bot + edge)
gate MP7 (23, top - edge - W(MP7))
gate MN8 (25, bot + edge)
gate MP8 (25, top - edge - W(MP8))
gate MN12 (27, bot + edge)
gate MP12 (27, top - edge - W(MP12))
gate MN11 (29, bot + edge)
gate MP11 (29, top - edge - W(MP11))
wire poly (23, bot + edge + W(MN7)) (23, top - edge - W(MP7))
wire poly (25, bot + edge + W(MN8)) (25, top - edge - W(MP8))
wire poly (27, bot + edge + W(MN12)) (27, top - edge - W(MP12))
wire poly (29, bot + edge + W(MN11)) (29, top - edge - W(MP11))
contact diff (22, top - 5 + under_pin)
rect li1 (22 - licon.w/2, top - 5 + under_pin) (22 + licon.w/2, top)
contact diff (26, 5 - under_pin)
rect li1 (26 - licon.w/2, bot) (26 + licon.w/2, 5 - under_pin)
contact diff (26, top - 5 + under_pin)
rect li1 (26 - licon.w/2, top - 5 + under_pin) (26 + licon.w/2, top)
contact diff (30, top - 5 + under_pin)
rect li1 (30 - licon.w/2, top - 5 + under_pin) (30 + licon.w/2, top)

# m3: n drain 22 and p drain 24 joined over the m2 gate
contact diff (22, 5 - under_pin)
contact diff (24, top - 5 + under_pin)
rect li1 (22 - licon.w/2, 5 - under_pin) (22 + licon.w/2, 5 + li.w/2)
rect li1 (22 - licon.w/2, 5 - li.w/2) (23 + li.w/2, 5 + li.w/2)
rect li1 (23 - li.w/2, 5 - li.w/2) (23 + li.w/2, top - 5 + li.w/2)
rect li1 (23 - li.w/2, top - 5 - li.w/2) (24 + licon.w/2, top - 5 + li.w/2)
rect li1 (24 - licon.w/2, top - 5 - li.w/2) (24 + licon.w/2, top - 5 + under_pin)
contact mcon (24, top - 3) h

# s2: p drain 28 and n drain 30 joined over the s1 gate
contact diff (28, top - 5 + under_pin)
contact diff (30, 5 - under_pin)
rect li1 (30 - licon.w/2, 5 - under_pin) (30 + licon.w/2, 5 + li.w/2)
rect li1 (29 - li.w/2, 5 - li.w/2) (30 + licon.w/2, 5 + li.w/2)
rect li1 (29 - li.w/2, 5 - li.w/2) (29 + li.w/2, top - 5 + li.w/2)
rect li1 (28 - licon.w/2, top - 5 - li.w/2) (29 + li.w/2, top - 5 + li.w/2)
rect li1 (28 - licon.w/2, top - 5 - li.w/2) (28 + licon.w/2, top - 5 + under_pin)
contact mcon (28, top - 3) h
wire met1 (28, top - 3) (44 + clear, top - 3)

# RESET_B on the shared ground
contact poly (26, 7) h
wire poly (25, 7) (27, 7)
rect li1 (25 - li.w/2, 7 - li.w/2) (26, 7 + li.w/2)
pin RESET_B (25, 7)

# m2 input: pad in the break after B
contact poly (19 + clear, 7)
wire poly (19 + clear, 7) (23, 7)
contact mcon (19 + clear, 7) h
wire met1 (19 + clear, 7) (59, 7) (59, top - 5) (63, top - 5)

# pads between R and S: m1 low for S's first gate, s1 high for R's last gate
contact poly (32, bot + low)
wire poly (32, bot + low) (37, bot + low)
rect li1 (32 - li.w/2, 3) (32 + li.w/2, bot + low)
contact mcon (32, 3) h
contact poly (34, top - low)
wire poly (29, top - low) (34, top - low)
rect li1 (34 - li.w/2, 3) (34 + li.w/2, top - low)
contact mcon (34, 3) h
wire met1 (34, 3) (61, 3)

# S: NAND m2 and NAND s3 on one ground, SET_B shared
#   n: m2 | m1 | - | SET_B | G | SET_B | - | s2 | s3
#   p: V  | m1 | m2 | SET_B | V | SET_B | s3 | s2 | V
diff n (36 - diff_end, bot + edge) (44 + diff_end, bot + edge + W(MN5))
diff p (36 - diff_end, top - edge - W(MP5)) (44 + diff_end, top - edge)
gate MN5 (37, bot + edge)
gate MP5 (37, top - edge - W(MP5))
gate MN6 (39, bot + edge)
gate MP6 (39, top - edge - W(MP6))
gate MN14 (41, bot + edge)
gate MP14 (41, top - edge - W(MP14))
gate MN13 (43, bot + edge)
gate MP13 (43, top - edge - W(MP13))
wire poly (37, bot + edge + W(MN5)) (37, top - edge - W(MP5))
wire poly (39, bot + edge + W(MN6)) (39, top - edge - W(MP6))
wire poly (41, bot + edge + W(MN14)) (41, top - edge - W(MP14))
wire poly (43, bot + edge + W(MN13)) (43, top - edge - W(MP13))
contact diff (36, top - 5 + under_pin)
rect li1 (36 - licon.w/2, top - 5 + under_pin) (36 + licon.w/2, top)
contact diff (40, 5 - under_pin)
rect li1 (40 - licon.w/2, bot) (40 + licon.w/2, 5 - under_pin)
contact diff (40, top - 5 + under_pin)
rect li1 (40 - licon.w/2, top - 5 + under_pin) (40 + licon.w/2, top)
contact diff (44, top - 5 + under_pin)
rect li1 (44 - licon.w/2, top - 5 + under_pin) (44 + licon.w/2, top)

# m2: n drain 36 and p drain 38 joined over the m1 gate
contact diff (36, 5 - under_pin)
contact diff (38, top - 5 + under_pin)
rect li1 (36 - licon.w/2, 5 - under_pin) (36 + licon.w/2, 5 + li.w/2)
rect li1 (36 - licon.w/2, 5 - li.w/2) (37 + li.w/2, 5 + li.w/2)
rect li1 (37 - li.w/2, 5 - li.w/2) (37 + li.w/2, top - 5 + li.w/2)
rect li1 (37 - li.w/2, top - 5 - li.w/2) (38 + licon.w/2, top - 5 + li.w/2)
rect li1 (38 - licon.w/2, top - 5 - li.w/2) (38 + licon.w/2, top - 5 + under_pin)
contact mcon (37, 7) h

# s3: p drain 42 and n drain 44 joined over the s2 gate, then right under the s2 pad
contact diff (42, top - 5 + under_pin)
contact diff (44, 5 - under_pin)
rect li1 (44 - licon.w/2, 5 - under_pin) (44 + licon.w/2, 5 + li.w/2)
rect li1 (43 - li.w/2, 5 - li.w/2) (44 + clear + step + li.w/2, 5 + li.w/2)
rect li1 (43 - li.w/2, 5 - li.w/2) (43 + li.w/2, top - 5 + li.w/2)
rect li1 (42 - licon.w/2, top - 5 - li.w/2) (43 + li.w/2, top - 5 + li.w/2)
rect li1 (42 - licon.w/2, top - 5 - li.w/2) (42 + licon.w/2, top - 5 + under_pin)
rect li1 (44 + clear + step - li.w/2, 5 - li.w/2) (44 + clear + step + li.w/2, top - 3)
contact mcon (44 + clear + step, top - 3) h
wire met1 (44 + clear + step, top - 3) (63 + step, top - 3)

# SET_B on the shared ground
contact poly (40, 7) h
wire poly (39, 7) (41, 7)
rect li1 (39 - li.w/2, 7 - li.w/2) (40, 7 + li.w/2)
pin SET_B (39, 7)

# s2 pad shared by S's last gate and the Q inverter
contact poly (44 + clear, 7) h
wire poly (43, 7) (50, 7)
rect li1 (44 + clear - li.w/2, 7) (44 + clear + li.w/2, top - 3)
contact mcon (44 + clear, top - 3) h

# OUT: Q | s2 | rails | s3 | Q_N
diff n (49 - diff_end, bot + edge) (53 + diff_end, bot + edge + W(MN16))
diff p (49 - diff_end, top - edge - W(MP16)) (53 + diff_end, top - edge)
gate MN16 (50, bot + edge)
gate MP16 (50, top - edge - W(MP16))
gate MN17 (52, bot + edge)
gate MP17 (52, top - edge - W(MP17))
wire poly (50, bot + edge + W(MN16)) (50, top - edge - W(MP16))
wire poly (52, bot + edge + W(MN17)) (52, top - edge - W(MP17))
contact diff (49, 5 - under_pin)
contact diff (49, top - 5 + under_pin)
rect li1 (49 - licon.w/2, 5 - under_pin) (49 + licon.w/2, top - 5 + under_pin)
pin Q (49, 7)
contact diff (51, 5 - under_pin)
rect li1 (51 - licon.w/2, bot) (51 + licon.w/2, 5 - under_pin)
contact diff (51, top - 5 + under_pin)
rect li1 (51 - licon.w/2, top - 5 + under_pin) (51 + licon.w/2, top)
contact diff (53, 5 - under_pin)
contact diff (53, top - 5 + under_pin)
rect li1 (53 - licon.w/2, 5 - under_pin) (53 + licon.w/2, top - 5 + under_pin)
pin Q_N (53, 7)

# s3 pad right of Q_N, tied to the s3 track and XS's L column
contact poly (53 + diff_end + licon.poly_pdiff_space + licon.w/2, 7)
wire poly (52, 7) (53 + diff_end + licon.poly_pdiff_space + licon.w/2, 7)
rect li1 (53 + diff_end + licon.poly_pdiff_space + licon.w/2 - li.w/2, 7) (53 + diff_end + licon.poly_pdiff_space + licon.w/2 + li.w/2, top - 3)
rect li1 (53 + diff_end + licon.poly_pdiff_space + licon.w/2 - li.w/2, top - 3 - li.w/2) (59, top - 3 + li.w/2)
contact mcon (53 + diff_end + licon.poly_pdiff_space + licon.w/2, top - 3) h

# clkp pad of XS's first gate
contact poly (59 - step, 7)
wire poly (60, 7) (59 - step, 7)
rect li1 (59 - step - li.w/2, 7) (59 - step + li.w/2, top - 5)
contact mcon (59 - step, top - 5) h

# XS: L (m2 | s3) | C4 clkp | M s1 | C3 clkn | R (s3 | m2)
diff n (59 - diff_end, bot + edge) (63 + diff_end, bot + edge + W(MN10))
diff p (59 - diff_end, top - edge - W(MP15)) (63 + diff_end, top - edge)
gate MN10 (60, bot + edge)
gate MP15 (60, top - edge - W(MP15))
gate MN15 (62, bot + edge)
gate MP10 (62, top - edge - W(MP10))
wire poly (60, bot + edge + W(MN10)) (60, top - edge - W(MP15))
wire poly (62, bot + edge + W(MN15)) (62, top - edge - W(MP10))
contact diff (59, 5 - under_pin)
contact diff (59, top - 5 + under_pin)
contact diff (61, 5 - under_pin)
contact diff (61, top - 5 + under_pin)
rect li1 (61 - licon.w/2, 5 - under_pin) (61 + licon.w/2, top - 5 + under_pin)
contact mcon (61, 3) h
contact diff (63, 5 - under_pin)
contact diff (63, top - 5 + under_pin)

# m2: up the L column and down the R column on the third track
rect li1 (59 - licon.w/2, 5 - under_pin) (59 + licon.w/2, top - 5 + li.w/2)
contact mcon (59, top - 5) h
rect li1 (63 - licon.w/2, top - 5 - li.w/2) (63 + licon.w/2, top - 5 + under_pin)
contact mcon (63, top - 5) h

# s3: L top on the top track, R bottom through the right margin
rect li1 (63, 5 - under_pin - licon.w/2) (63 + step + li.w/2, 5 - under_pin + licon.w/2)
contact mcon (63 + step, 3) h
wire met1 (63 + step, 3) (63 + step, top - 3)

# clkn: from its track to C3's pad in the right margin
rect li1 (63 - li.w/2, 5 - li.w/2) (63 + clear, 5 + li.w/2)
contact mcon (63, 5) h
contact poly (63 + clear, 7)
wire poly (62, 7) (63 + clear, 7)
rect li1 (63 + clear - li.w/2, 5 - li.w/2) (63 + clear + li.w/2, 7)
