# folsa_dfbbp_tg_1
cell folsa_dfbbp_tg_1
schematic folsa_dfbbp_tg_1.cdl
sites 34
port CLK input
port D input
port RESET_B input
port SET_B input
port Q output
port Q_N output

# Blocks from left to right, with gate pads in the breaks between them:
#   A   D and CLK inverters          3..7
#   XM  master gates MN4/MP9, MN9/MP4 11..15
#   B   clkp inverter                19..21
#   R   NAND m3 and NAND s2          24..32
#   S   NAND m2 and NAND s3          38..46
#   OUT Q and Q_N inverters          51..55
#   XS  slave gates MN10/MP15, MN15/MP10 61..65
# Tracks: 3 and top - 3 at the contacts, 5, 7 and top - 5 between.
let edge = poly.space/2 + poly.endcap
let diff_end = licon.w/2 + licon.diff_enc
let under_pin = li.w/2 + li.space + li.enc_licon_end + licon.w/2
let low = edge + W(MN4) + poly.space_diff + poly.width/2
let clear = li.w + li.space
let step = mcon.w + 2*met1.enc_mcon_end + met1.space
let jog = mcon.w/2 + met1.enc_mcon_end + met1.space + met1.w/2

# A: dn | D | rails | CLK | clkn
diff n (3 - diff_end, bot + edge) (7 + diff_end, bot + edge + W(MN3))
diff p (3 - diff_end, top - edge - W(MP3)) (7 + diff_end, top - edge)
gate MN3 (4, bot + edge)
gate MP3 (4, top - edge - W(MP3))
gate MN1 (6, bot + edge)
gate MP1 (6, top - edge - W(MP1))
wire poly (4, bot + edge + W(MN3)) (4, top - edge - W(MP3))
wire poly (6, bot + edge + W(MN1)) (6, top - edge - W(MP1))
contact diff (3, 5 - under_pin)
contact diff (3, top - 5 + under_pin)
rect li1 (3 - licon.w/2, 5 - under_pin) (3 + licon.w/2, top - 5 + under_pin)
contact diff (5, 5 - under_pin)
rect li1 (5 - licon.w/2, bot) (5 + licon.w/2, 5 - under_pin)
contact diff (5, top - 5 + under_pin)
rect li1 (5 - licon.w/2, top - 5 + under_pin) (5 + licon.w/2, top)
contact diff (7, 5 - under_pin)
contact diff (7, top - 5 + under_pin)
rect li1 (7 - licon.w/2, 5 - under_pin) (7 + licon.w/2, top - 5 + under_pin)

# input D left of the dn strap
contact poly (3 - clear, 7)
wire poly (3 - clear, 7) (4, 7)
rect li1 (1 - li.w/2, 7 - li.w/2) (3 - clear + licon.w/2, 7 + li.w/2)
pin D (1, 7)

# input CLK on a high pad beside the master gates
contact poly (9, top - low)
wire poly (6, top - low) (9, top - low)
pin CLK (9, top - 5)

# clkn: low pad of C1 tied to the clkn strap
contact poly (9, bot + low)
rect li1 (7, bot + low - li.w/2) (9, bot + low + li.w/2)

# XM: L (dn | m3) | C1 clkn | M m1 | C2 clkp | R (m3 | dn)
diff n (11 - diff_end, bot + edge) (15 + diff_end, bot + edge + W(MN4))
diff p (11 - diff_end, top - edge - W(MP4)) (15 + diff_end, top - edge)
gate MN4 (12, bot + edge)
gate MP9 (12, top - edge - W(MP9))
gate MN9 (14, bot + edge)
gate MP4 (14, top - edge - W(MP4))
wire poly (12, bot + edge + W(MN4)) (12, top - edge - W(MP9))
wire poly (14, bot + edge + W(MN9)) (14, top - edge - W(MP4))
wire poly (12, bot + low) (9, bot + low)
wire poly (14, top - low) (17, top - low)
contact diff (11, 5 - under_pin)
contact diff (11, top - 5 + under_pin)
contact diff (13, 5 - under_pin)
contact diff (13, top - 5 + under_pin)
rect li1 (13 - licon.w/2, 5 - under_pin) (13 + licon.w/2, top - 5 + under_pin)
contact diff (15, 5 - under_pin)
contact diff (15, top - 5 + under_pin)

# m3: down the L column and up the R column, then over B on the top track
rect li1 (11 - licon.w/2, 7 - li.w/2) (11 + licon.w/2, top - 5 + under_pin)
rect li1 (15 - licon.w/2, 5 - under_pin) (15 + licon.w/2, 7 + li.w/2)
contact mcon (11, 7) h
contact mcon (15, 7) h
wire met1 (11, 7) (15 + jog, 7) (15 + jog, top - 3) (26, top - 3)

# dn: L bottom and R top back to the D inverter's strap
contact mcon (11, 3) h
contact mcon (3, 3) h
wire met1 (3, 3) (11, 3)
contact mcon (15, top - 3) h
contact mcon (3, top - 3) h
wire met1 (3, top - 3) (15, top - 3)

# m1 along the bottom track to its pad between R and S
contact mcon (13, 3) h
wire met1 (13, 3) (34, 3)

# C2 high pad tied to the clkp strap, INV2 low pad
contact poly (17, top - low)
rect li1 (17, top - low - li.w/2) (19, top - low + li.w/2)
contact poly (17, bot + low)
wire poly (17, bot + low) (20, bot + low)

# clkn from its strap over INV2's pad to the slave gates
contact mcon (7, 5) h
contact mcon (17, 5) h
wire met1 (7, 5) (65, 5)

# B: clkp | clkn gate | rails
diff n (19 - diff_end, bot + edge) (21 + diff_end, bot + edge + W(MN2))
diff p (19 - diff_end, top - edge - W(MP2)) (21 + diff_end, top - edge)
gate MN2 (20, bot + edge)
gate MP2 (20, top - edge - W(MP2))
wire poly (20, bot + edge + W(MN2)) (20, top - edge - W(MP2))
contact diff (19, 5 - under_pin)
contact diff (19, top - 5 + under_pin)
rect li1 (19 - licon.w/2, 5 - under_pin) (19 + licon.w/2, top - 5 + under_pin)
contact diff (21, 5 - under_pin)
rect li1 (21 - licon.w/2, bot) (21 + licon.w/2, 5 - under_pin)
contact diff (21, top - 5 + under_pin)
rect li1 (21 - licon.w/2, top - 5 + under_pin) (21 + licon.w/2, top)

# clkp to the slave gates
contact mcon (19, top - 5) h
wire met1 (19, top - 5) (61 - step, top - 5)

# R: NAND m3 and NAND s2 on one ground, RESET_B shared
#   n: m3 | m2 | - | RESET_B | G | RESET_B | - | s1 | s2
#   p: V  | m2 | m3 | RESET_B | V | RESET_B | s2 | s1 | V
diff n (24 - diff_end, bot + edge) (32 + diff_end, bot + edge + W(MN7))
diff p (24 - diff_end, top - edge - W(MP7)) (32 + diff_end, top - edge)
gate MN7 (25, bot + edge)
gate MP7 (25, top - edge - W(MP7))
gate MN8 (27, bot + edge)
gate MP8 (27, top - edge - W(MP8))
gate MN12 (29, bot + edge)
gate MP12 (29, top - edge - W(MP12))
gate MN11 (31, bot + edge)
gate MP11 (31, top - edge - W(MP11))
wire poly (25, bot + edge + W(MN7)) (25, top - edge - W(MP7))
wire poly (27, bot + edge + W(MN8)) (27, top - edge - W(MP8))
wire poly (29, bot + edge + W(MN12)) (29, top - edge - W(MP12))
wire poly (31, bot + edge + W(MN11)) (31, top - edge - W(MP11))
contact diff (24, top - 5 + under_pin)
rect li1 (24 - licon.w/2, top - 5 + under_pin) (24 + licon.w/2, top)
contact diff (28, 5 - under_pin)
rect li1 (28 - licon.w/2, bot) (28 + licon.w/2, 5 - under_pin)
contact diff (28, top - 5 + under_pin)
rect li1 (28 - licon.w/2, top - 5 + under_pin) (28 + licon.w/2, top)
contact diff (32, top - 5 + under_pin)
rect li1 (32 - licon.w/2, top - 5 + under_pin) (32 + licon.w/2, top)

# m3: n drain 24 and p drain 26 joined over the m2 gate
contact diff (24, 5 - under_pin)
contact diff (26, top - 5 + under_pin)
rect li1 (24 - licon.w/2, 5 - under_pin) (24 + licon.w/2, 5 + li.w/2)
rect li1 (24 - licon.w/2, 5 - li.w/2) (25 + li.w/2, 5 + li.w/2)
rect li1 (25 - li.w/2, 5 - li.w/2) (25 + li.w/2, top - 5 + li.w/2)
rect li1 (25 - li.w/2, top - 5 - li.w/2) (26 + licon.w/2, top - 5 + li.w/2)
rect li1 (26 - licon.w/2, top - 5 - li.w/2) (26 + licon.w/2, top - 5 + under_pin)
contact mcon (26, top - 3) h

# s2: p drain 30 and n drain 32 joined over the s1 gate
contact diff (30, top - 5 + under_pin)
contact diff (32, 5 - under_pin)
rect li1 (32 - licon.w/2, 5 - under_pin) (32 + licon.w/2, 5 + li.w/2)
rect li1 (31 - li.w/2, 5 - li.w/2) (32 + licon.w/2, 5 + li.w/2)
rect li1 (31 - li.w/2, 5 - li.w/2) (31 + li.w/2, top - 5 + li.w/2)
rect li1 (30 - licon.w/2, top - 5 - li.w/2) (31 + li.w/2, top - 5 + li.w/2)
rect li1 (30 - licon.w/2, top - 5 - li.w/2) (30 + licon.w/2, top - 5 + under_pin)
contact mcon (30, top - 3) h
wire met1 (30, top - 3) (46 + clear, top - 3)

# RESET_B on the shared ground
contact poly (28, 7) h
wire poly (27, 7) (29, 7)
rect li1 (27 - li.w/2, 7 - li.w/2) (28, 7 + li.w/2)
pin RESET_B (27, 7)

# m2 input: pad in the break after B
contact poly (21 + clear, 7)
wire poly (21 + clear, 7) (25, 7)
contact mcon (21 + clear, 7) h
wire met1 (21 + clear, 7) (61, 7) (61, top - 5) (65, top - 5)

# pads between R and S: m1 low for S's first gate, s1 high for R's last gate
contact poly (34, bot + low)
wire poly (34, bot + low) (39, bot + low)
rect li1 (34 - li.w/2, 3) (34 + li.w/2, bot + low)
contact mcon (34, 3) h
contact poly (36, top - low)
wire poly (31, top - low) (36, top - low)
rect li1 (36 - li.w/2, 3) (36 + li.w/2, top - low)
contact mcon (36, 3) h
wire met1 (36, 3) (63, 3)

# S: NAND m2 and NAND s3 on one ground, SET_B shared
#   n: m2 | m1 | - | SET_B | G | SET_B | - | s2 | s3
#   p: V  | m1 | m2 | SET_B | V | SET_B | s3 | s2 | V
diff n (38 - diff_end, bot + edge) (46 + diff_end, bot + edge + W(MN5))
diff p (38 - diff_end, top - edge - W(MP5)) (46 + diff_end, top - edge)
gate MN5 (39, bot + edge)
gate MP5 (39, top - edge - W(MP5))
gate MN6 (41, bot + edge)
gate MP6 (41, top - edge - W(MP6))
gate MN14 (43, bot + edge)
gate MP14 (43, top - edge - W(MP14))
gate MN13 (45, bot + edge)
gate MP13 (45, top - edge - W(MP13))
wire poly (39, bot + edge + W(MN5)) (39, top - edge - W(MP5))
wire poly (41, bot + edge + W(MN6)) (41, top - edge - W(MP6))
wire poly (43, bot + edge + W(MN14)) (43, top - edge - W(MP14))
wire poly (45, bot + edge + W(MN13)) (45, top - edge - W(MP13))
contact diff (38, top - 5 + under_pin)
rect li1 (38 - licon.w/2, top - 5 + under_pin) (38 + licon.w/2, top)
contact diff (42, 5 - under_pin)
rect li1 (42 - licon.w/2, bot) (42 + licon.w/2, 5 - under_pin)
contact diff (42, top - 5 + under_pin)
rect li1 (42 - licon.w/2, top - 5 + under_pin) (42 + licon.w/2, top)
contact diff (46, top - 5 + under_pin)
rect li1 (46 - licon.w/2, top - 5 + under_pin) (46 + licon.w/2, top)

# m2: n drain 38 and p drain 40 joined over the m1 gate
contact diff (38, 5 - under_pin)
contact diff (40, top - 5 + under_pin)
rect li1 (38 - licon.w/2, 5 - under_pin) (38 + licon.w/2, 5 + li.w/2)
rect li1 (38 - licon.w/2, 5 - li.w/2) (39 + li.w/2, 5 + li.w/2)
rect li1 (39 - li.w/2, 5 - li.w/2) (39 + li.w/2, top - 5 + li.w/2)
rect li1 (39 - li.w/2, top - 5 - li.w/2) (40 + licon.w/2, top - 5 + li.w/2)
rect li1 (40 - licon.w/2, top - 5 - li.w/2) (40 + licon.w/2, top - 5 + under_pin)
contact mcon (39, 7) h

# s3: p drain 44 and n drain 46 joined over the s2 gate, then right under the s2 pad
contact diff (44, top - 5 + under_pin)
contact diff (46, 5 - under_pin)
rect li1 (46 - licon.w/2, 5 - under_pin) (46 + licon.w/2, 5 + li.w/2)
rect li1 (45 - li.w/2, 5 - li.w/2) (46 + clear + step + li.w/2, 5 + li.w/2)
rect li1 (45 - li.w/2, 5 - li.w/2) (45 + li.w/2, top - 5 + li.w/2)
rect li1 (44 - licon.w/2, top - 5 - li.w/2) (45 + li.w/2, top - 5 + li.w/2)
rect li1 (44 - licon.w/2, top - 5 - li.w/2) (44 + licon.w/2, top - 5 + under_pin)
rect li1 (46 + clear + step - li.w/2, 5 - li.w/2) (46 + clear + step + li.w/2, top - 3)
contact mcon (46 + clear + step, top - 3) h
wire met1 (46 + clear + step, top - 3) (65 + step, top - 3)

# SET_B on the shared ground
contact poly (42, 7) h
wire poly (41, 7) (43, 7)
rect li1 (41 - li.w/2, 7 - li.w/2) (42, 7 + li.w/2)
pin SET_B (41, 7)

# s2 pad shared by S's last gate and the Q inverter
contact poly (46 + clear, 7) h
wire poly (45, 7) (52, 7)
rect li1 (46 + clear - li.w/2, 7) (46 + clear + li.w/2, top - 3)
contact mcon (46 + clear, top - 3) h

# OUT: Q | s2 | rails | s3 | Q_N
diff n (51 - diff_end, bot + edge) (55 + diff_end, bot + edge + W(MN16))
diff p (51 - diff_end, top - edge - W(MP16)) (55 + diff_end, top - edge)
gate MN16 (52, bot + edge)
gate MP16 (52, top - edge - W(MP16))
gate MN17 (54, bot + edge)
gate MP17 (54, top - edge - W(MP17))
wire poly (52, bot + edge + W(MN16)) (52, top - edge - W(MP16))
wire poly (54, bot + edge + W(MN17)) (54, top - edge - W(MP17))
contact diff (51, 5 - under_pin)
contact diff (51, top - 5 + under_pin)
rect li1 (51 - licon.w/2, 5 - under_pin) (51 + licon.w/2, top - 5 + under_pin)
pin Q (51, 7)
contact diff (53, 5 - under_pin)
rect li1 (53 - licon.w/2, bot) (53 + licon.w/2, 5 - under_pin)
contact diff (53, top - 5 + under_pin)
rect li1 (53 - licon.w/2, top - 5 + under_pin) (53 + licon.w/2, top)
contact diff (55, 5 - under_pin)
contact diff (55, top - 5 + under_pin)
rect li1 (55 - licon.w/2, 5 - under_pin) (55 + licon.w/2, top - 5 + under_pin)
pin Q_N (55, 7)

# s3 pad right of Q_N, tied to the s3 track and XS's L column
contact poly (55 + diff_end + licon.poly_pdiff_space + licon.w/2, 7)
wire poly (54, 7) (55 + diff_end + licon.poly_pdiff_space + licon.w/2, 7)
rect li1 (55 + diff_end + licon.poly_pdiff_space + licon.w/2 - li.w/2, 7) (55 + diff_end + licon.poly_pdiff_space + licon.w/2 + li.w/2, top - 3)
rect li1 (55 + diff_end + licon.poly_pdiff_space + licon.w/2 - li.w/2, top - 3 - li.w/2) (61, top - 3 + li.w/2)
contact mcon (55 + diff_end + licon.poly_pdiff_space + licon.w/2, top - 3) h

# clkp pad of XS's first gate
contact poly (61 - step, 7)
wire poly (62, 7) (61 - step, 7)
rect li1 (61 - step - li.w/2, 7) (61 - step + li.w/2, top - 5)
contact mcon (61 - step, top - 5) h

# XS: L (m2 | s3) | C4 clkp | M s1 | C3 clkn | R (s3 | m2)
diff n (61 - diff_end, bot + edge) (65 + diff_end, bot + edge + W(MN10))
diff p (61 - diff_end, top - edge - W(MP15)) (65 + diff_end, top - edge)
gate MN10 (62, bot + edge)
gate MP15 (62, top - edge - W(MP15))
gate MN15 (64, bot + edge)
gate MP10 (64, top - edge - W(MP10))
wire poly (62, bot + edge + W(MN10)) (62, top - edge - W(MP15))
wire poly (64, bot + edge + W(MN15)) (64, top - edge - W(MP10))
contact diff (61, 5 - under_pin)
contact diff (61, top - 5 + under_pin)
contact diff (63, 5 - under_pin)
contact diff (63, top - 5 + under_pin)
rect li1 (63 - licon.w/2, 5 - under_pin) (63 + licon.w/2, top - 5 + under_pin)
contact mcon (63, 3) h
contact diff (65, 5 - under_pin)
contact diff (65, top - 5 + under_pin)

# m2: up the L column and down the R column on the third track
rect li1 (61 - licon.w/2, 5 - under_pin) (61 + licon.w/2, top - 5 + li.w/2)
contact mcon (61, top - 5) h
rect li1 (65 - licon.w/2, top - 5 - li.w/2) (65 + licon.w/2, top - 5 + under_pin)
contact mcon (65, top - 5) h

# s3: L top on the top track, R bottom through the right margin
rect li1 (65, 5 - under_pin - licon.w/2) (65 + step + li.w/2, 5 - under_pin + licon.w/2)
contact mcon (65 + step, 3) h
wire met1 (65 + step, 3) (65 + step, top - 3)

# clkn: from its track to C3's pad in the right margin
rect li1 (65 - li.w/2, 5 - li.w/2) (65 + clear, 5 + li.w/2)
contact mcon (65, 5) h
contact poly (65 + clear, 7)
wire poly (64, 7) (65 + clear, 7)
rect li1 (65 + clear - li.w/2, 5 - li.w/2) (65 + clear + li.w/2, 7)
