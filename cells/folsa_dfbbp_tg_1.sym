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
#   XM  master gates MN4/MP9, MN9/MP4       a0 + 7..11
#   B   clkp inverter                       a0 + 15..17
#   R   NAND m3 and NAND s2                 a0 + 20..28
#   S   NAND m2 and NAND s3                 a0 + rs + 28..36
#   OUT Q and Q_N inverters                 a0 + rs + so + 36..40
#   XS  slave gates MN10/MP15, MN15/MP10    a0 + rs + so + ox + 40..44
# Tracks: 3 and top - 3 at the contacts, 5, 7 and top - 5 between.
let edge = poly.space/2 + poly.endcap
let diff_end = licon.w/2 + licon.diff_enc
let under_pin = li.w/2 + li.space + li.enc_licon_end + licon.w/2
let low = edge + W(MN4) + poly.space_diff + poly.width/2
let clear = li.w + li.space
let step = mcon.w + 2*met1.enc_mcon_end + met1.space
let jog = mcon.w/2 + met1.enc_mcon_end + met1.space + met1.w/2

# Block origins. A's diffusion starts half a spacing from the side; every break
# after R is as narrow as its pads allow, so the blocks from S on sit off
# the half-site grid and their pins reach a track over a stub of li1.
let a0 = diff.space/2 + diff_end
let m1off = diff_end + licon.poly_diff_space + licon.w/2
let rs = m1off + step + licon.w/2 + licon.poly_pdiff_space + diff_end
let so = clear + step + clear
let ox = diff_end + licon.poly_pdiff_space + licon.w/2 + licon.w + 2*licon.poly_enc + poly.space + step
let tail = mcon.w/2 + met1.enc_mcon_end + met1.space + mcon.w/2 + met1.enc_mcon
let above_rail = rail.width/2 + met1.space + met1.enc_mcon_end + mcon.w/2

# A: dn | D | rails | CLK | clkn. Both drains leave their gate columns free
# in the band: dn joins its n and p drains on metal, clkn in the break.
diff n (0 + a0 - diff_end, bot + edge) (4 + a0 + diff_end, bot + edge + W(MN3))
diff p (0 + a0 - diff_end, top - edge - W(MP3)) (4 + a0 + diff_end, top - edge)
gate MN3 (1 + a0, bot + edge)
gate MP3 (1 + a0, top - edge - W(MP3))
gate MN1 (3 + a0, bot + edge)
gate MP1 (3 + a0, top - edge - W(MP1))
wire poly (1 + a0, bot + edge + W(MN3)) (1 + a0, top - edge - W(MP3))
wire poly (3 + a0, bot + edge + W(MN1)) (3 + a0, top - edge - W(MP1))
contact diff (0 + a0, 5 - under_pin)
contact diff (0 + a0, top - 5 + under_pin)
contact mcon (0 + a0, 3) h
contact mcon (0 + a0, top - 3) h
wire met1 (0 + a0, 3) (0 + a0, top - 3)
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

# clkn: drains under and over the CLK pad, joined at C1's pad in the break
contact diff (4 + a0, 5 - under_pin)
contact diff (4 + a0, top - 5 + under_pin)
rect li1 (4 + a0 - licon.w/2, 5 - under_pin) (4 + a0 + licon.w/2, 5 + li.w/2)
rect li1 (4 + a0 - licon.w/2, 5 - li.w/2) (4 + a0 + clear + li.w/2, 5 + li.w/2)
rect li1 (4 + a0 - licon.w/2, top - 5 - li.w/2) (4 + a0 + licon.w/2, top - 5 + under_pin)
rect li1 (4 + a0 - licon.w/2, top - 5 - li.w/2) (4 + a0 + clear + li.w/2, top - 5 + li.w/2)
rect li1 (4 + a0 + clear - li.w/2, 5 - li.w/2) (4 + a0 + clear + li.w/2, top - 5 + li.w/2)
contact poly (4 + a0 + clear, 7)

# XM: L (dn | m3) | C1 clkn | M m1 | C2 clkp | R (m3 | dn)
diff n (7 + a0 - diff_end, bot + edge) (11 + a0 + diff_end, bot + edge + W(MN4))
diff p (7 + a0 - diff_end, top - edge - W(MP4)) (11 + a0 + diff_end, top - edge)
gate MN4 (8 + a0, bot + edge)
gate MP9 (8 + a0, top - edge - W(MP9))
gate MN9 (10 + a0, bot + edge)
gate MP4 (10 + a0, top - edge - W(MP4))
wire poly (8 + a0, bot + edge + W(MN4)) (8 + a0, top - edge - W(MP9))
wire poly (10 + a0, bot + edge + W(MN9)) (10 + a0, top - edge - W(MP4))
wire poly (8 + a0, 7) (4 + a0 + clear, 7)
wire poly (10 + a0, top - low) (13 + a0, top - low)
contact diff (7 + a0, 5 - under_pin)
contact diff (7 + a0, top - 5 + under_pin)
contact diff (9 + a0, 5 - under_pin)
contact diff (9 + a0, top - 5 + under_pin)
rect li1 (9 + a0 - licon.w/2, 5 - under_pin) (9 + a0 + licon.w/2, top - 5 + under_pin)
contact diff (11 + a0, 5 - under_pin)
contact diff (11 + a0, top - 5 + under_pin)

# m3: down the L column and up the R column, then over B on the top track
rect li1 (7 + a0 - licon.w/2, 7 - li.w/2) (7 + a0 + licon.w/2, top - 5 + under_pin)
rect li1 (11 + a0 - licon.w/2, 5 - under_pin) (11 + a0 + licon.w/2, 7 + li.w/2)
contact mcon (7 + a0, 7) h
contact mcon (11 + a0, 7) h
wire met1 (7 + a0, 7) (11 + a0 + jog, 7) (11 + a0 + jog, top - 3) (22 + a0, top - 3)

# dn: L bottom and R top back to the D inverter's drains
contact mcon (7 + a0, 3) h
wire met1 (0 + a0, 3) (7 + a0, 3)
contact mcon (11 + a0, top - 3) h
wire met1 (0 + a0, top - 3) (11 + a0, top - 3)

# m1 along the bottom track to its pad between R and S
contact mcon (9 + a0, 3) h
wire met1 (9 + a0, 3) (28 + a0 + m1off, 3)

# C2 high pad tied to B's clkp strap, INV2 low pad
contact poly (13 + a0, top - low)
rect li1 (13 + a0, top - low - li.w/2) (15 + a0, top - low + li.w/2)
contact poly (13 + a0, bot + low)
wire poly (13 + a0, bot + low) (16 + a0, bot + low)

# clkn from A's drains over INV2's pad to the slave gates
contact mcon (4 + a0, 5) h
contact mcon (13 + a0, 5) h
wire met1 (4 + a0, 5) (44 + a0 + rs + so + ox, 5)

# B: clkp | clkn gate | rails
diff n (15 + a0 - diff_end, bot + edge) (17 + a0 + diff_end, bot + edge + W(MN2))
diff p (15 + a0 - diff_end, top - edge - W(MP2)) (17 + a0 + diff_end, top - edge)
gate MN2 (16 + a0, bot + edge)
gate MP2 (16 + a0, top - edge - W(MP2))
wire poly (16 + a0, bot + edge + W(MN2)) (16 + a0, top - edge - W(MP2))
contact diff (15 + a0, 5 - under_pin)
contact diff (15 + a0, top - 5 + under_pin)
rect li1 (15 + a0 - licon.w/2, 5 - under_pin) (15 + a0 + licon.w/2, top - 5 + under_pin)
contact diff (17 + a0, 5 - under_pin)
rect li1 (17 + a0 - licon.w/2, bot) (17 + a0 + licon.w/2, 5 - under_pin)
contact diff (17 + a0, top - 5 + under_pin)
rect li1 (17 + a0 - licon.w/2, top - 5 + under_pin) (17 + a0 + licon.w/2, top)

# clkp to the slave gates
contact mcon (15 + a0, top - 5) h
wire met1 (15 + a0, top - 5) (40 + a0 + rs + so + ox - step, top - 5)

# R: NAND m3 and NAND s2 on one ground, RESET_B shared
#   n: m3 | m2 | - | RESET_B | G | RESET_B | - | s1 | s2
#   p: V  | m2 | m3 | RESET_B | V | RESET_B | s2 | s1 | V
diff n (20 + a0 - diff_end, bot + edge) (28 + a0 + diff_end, bot + edge + W(MN7))
diff p (20 + a0 - diff_end, top - edge - W(MP7)) (28 + a0 + diff_end, top - edge)
gate MN7 (21 + a0, bot + edge)
gate MP7 (21 + a0, top - edge - W(MP7))
gate MN8 (23 + a0, bot + edge)
gate MP8 (23 + a0, top - edge - W(MP8))
gate MN12 (25 + a0, bot + edge)
gate MP12 (25 + a0, top - edge - W(MP12))
gate MN11 (27 + a0, bot + edge)
gate MP11 (27 + a0, top - edge - W(MP11))
wire poly (21 + a0, bot + edge + W(MN7)) (21 + a0, top - edge - W(MP7))
wire poly (23 + a0, bot + edge + W(MN8)) (23 + a0, top - edge - W(MP8))
wire poly (25 + a0, bot + edge + W(MN12)) (25 + a0, top - edge - W(MP12))
wire poly (27 + a0, bot + edge + W(MN11)) (27 + a0, top - edge - W(MP11))
contact diff (20 + a0, top - 5 + under_pin)
rect li1 (20 + a0 - licon.w/2, top - 5 + under_pin) (20 + a0 + licon.w/2, top)
contact diff (24 + a0, 5 - under_pin)
rect li1 (24 + a0 - licon.w/2, bot) (24 + a0 + licon.w/2, 5 - under_pin)
contact diff (24 + a0, top - 5 + under_pin)
rect li1 (24 + a0 - licon.w/2, top - 5 + under_pin) (24 + a0 + licon.w/2, top)
contact diff (28 + a0, top - 5 + under_pin)
rect li1 (28 + a0 - licon.w/2, top - 5 + under_pin) (28 + a0 + licon.w/2, top)

# m3: n drain and p drain joined over the m2 gate
contact diff (20 + a0, 5 - under_pin)
contact diff (22 + a0, top - 5 + under_pin)
rect li1 (20 + a0 - licon.w/2, 5 - under_pin) (20 + a0 + licon.w/2, 5 + li.w/2)
rect li1 (20 + a0 - licon.w/2, 5 - li.w/2) (21 + a0 + li.w/2, 5 + li.w/2)
rect li1 (21 + a0 - li.w/2, 5 - li.w/2) (21 + a0 + li.w/2, top - 5 + li.w/2)
rect li1 (21 + a0 - li.w/2, top - 5 - li.w/2) (22 + a0 + licon.w/2, top - 5 + li.w/2)
rect li1 (22 + a0 - licon.w/2, top - 5 - li.w/2) (22 + a0 + licon.w/2, top - 5 + under_pin)
contact mcon (22 + a0, top - 3) h

# s2: p drain and n drain joined over the s1 gate
contact diff (26 + a0, top - 5 + under_pin)
contact diff (28 + a0, 5 - under_pin)
rect li1 (28 + a0 - licon.w/2, 5 - under_pin) (28 + a0 + licon.w/2, 5 + li.w/2)
rect li1 (27 + a0 - li.w/2, 5 - li.w/2) (28 + a0 + licon.w/2, 5 + li.w/2)
rect li1 (27 + a0 - li.w/2, 5 - li.w/2) (27 + a0 + li.w/2, top - 5 + li.w/2)
rect li1 (26 + a0 - licon.w/2, top - 5 - li.w/2) (27 + a0 + li.w/2, top - 5 + li.w/2)
rect li1 (26 + a0 - licon.w/2, top - 5 - li.w/2) (26 + a0 + licon.w/2, top - 5 + under_pin)
contact mcon (26 + a0, top - 3) h
wire met1 (26 + a0, top - 3) (36 + a0 + rs + clear, top - 3)

# RESET_B on the shared ground
contact poly (24 + a0, 7) h
wire poly (23 + a0, 7) (25 + a0, 7)
pin RESET_B (25, 7)

# m2 input: pad in the break after B
contact poly (17 + a0 + clear, 7)
wire poly (17 + a0 + clear, 7) (21 + a0, 7)
contact mcon (17 + a0 + clear, 7) h
wire met1 (17 + a0 + clear, 7) (40 + a0 + rs + so + ox, 7) (40 + a0 + rs + so + ox, top - 5) (44 + a0 + rs + so + ox, top - 5)

# pads between R and S: m1 low for S's first gate, s1 high for R's last gate
contact poly (28 + a0 + m1off, bot + low)
wire poly (28 + a0 + m1off, bot + low) (29 + a0 + rs, bot + low)
rect li1 (28 + a0 + m1off - li.w/2, 3) (28 + a0 + m1off + li.w/2, bot + low)
contact mcon (28 + a0 + m1off, 3) h
contact poly (28 + a0 + m1off + step, top - low)
wire poly (27 + a0, top - low) (28 + a0 + m1off + step, top - low)
rect li1 (28 + a0 + m1off + step - li.w/2, 3) (28 + a0 + m1off + step + li.w/2, top - low)
contact mcon (28 + a0 + m1off + step, 3) h
wire met1 (28 + a0 + m1off + step, 3) (42 + a0 + rs + so + ox, 3)

# S: NAND m2 and NAND s3 on one ground, SET_B shared
#   n: m2 | m1 | - | SET_B | G | SET_B | - | s2 | s3
#   p: V  | m1 | m2 | SET_B | V | SET_B | s3 | s2 | V
diff n (28 + a0 + rs - diff_end, bot + edge) (36 + a0 + rs + diff_end, bot + edge + W(MN5))
diff p (28 + a0 + rs - diff_end, top - edge - W(MP5)) (36 + a0 + rs + diff_end, top - edge)
gate MN5 (29 + a0 + rs, bot + edge)
gate MP5 (29 + a0 + rs, top - edge - W(MP5))
gate MN6 (31 + a0 + rs, bot + edge)
gate MP6 (31 + a0 + rs, top - edge - W(MP6))
gate MN14 (33 + a0 + rs, bot + edge)
gate MP14 (33 + a0 + rs, top - edge - W(MP14))
gate MN13 (35 + a0 + rs, bot + edge)
gate MP13 (35 + a0 + rs, top - edge - W(MP13))
wire poly (29 + a0 + rs, bot + edge + W(MN5)) (29 + a0 + rs, top - edge - W(MP5))
wire poly (31 + a0 + rs, bot + edge + W(MN6)) (31 + a0 + rs, top - edge - W(MP6))
wire poly (33 + a0 + rs, bot + edge + W(MN14)) (33 + a0 + rs, top - edge - W(MP14))
wire poly (35 + a0 + rs, bot + edge + W(MN13)) (35 + a0 + rs, top - edge - W(MP13))
contact diff (28 + a0 + rs, top - 5 + under_pin)
rect li1 (28 + a0 + rs - licon.w/2, top - 5 + under_pin) (28 + a0 + rs + licon.w/2, top)
contact diff (32 + a0 + rs, 5 - under_pin)
rect li1 (32 + a0 + rs - licon.w/2, bot) (32 + a0 + rs + licon.w/2, 5 - under_pin)
contact diff (32 + a0 + rs, top - 5 + under_pin)
rect li1 (32 + a0 + rs - licon.w/2, top - 5 + under_pin) (32 + a0 + rs + licon.w/2, top)
contact diff (36 + a0 + rs, top - 5 + under_pin)
rect li1 (36 + a0 + rs - licon.w/2, top - 5 + under_pin) (36 + a0 + rs + licon.w/2, top)

# m2: n drain and p drain joined over the m1 gate
contact diff (28 + a0 + rs, 5 - under_pin)
contact diff (30 + a0 + rs, top - 5 + under_pin)
rect li1 (28 + a0 + rs - licon.w/2, 5 - under_pin) (28 + a0 + rs + licon.w/2, 5 + li.w/2)
rect li1 (28 + a0 + rs - licon.w/2, 5 - li.w/2) (29 + a0 + rs + li.w/2, 5 + li.w/2)
rect li1 (29 + a0 + rs - li.w/2, 5 - li.w/2) (29 + a0 + rs + li.w/2, top - 5 + li.w/2)
rect li1 (29 + a0 + rs - li.w/2, top - 5 - li.w/2) (30 + a0 + rs + licon.w/2, top - 5 + li.w/2)
rect li1 (30 + a0 + rs - licon.w/2, top - 5 - li.w/2) (30 + a0 + rs + licon.w/2, top - 5 + under_pin)
contact mcon (29 + a0 + rs, 7) h

# s3: p drain and n drain joined over the s2 gate, then right under the s2 pad
contact diff (34 + a0 + rs, top - 5 + under_pin)
contact diff (36 + a0 + rs, 5 - under_pin)
rect li1 (36 + a0 + rs - licon.w/2, 5 - under_pin) (36 + a0 + rs + licon.w/2, 5 + li.w/2)
rect li1 (35 + a0 + rs - li.w/2, 5 - li.w/2) (36 + a0 + rs + clear + step + li.w/2, 5 + li.w/2)
rect li1 (35 + a0 + rs - li.w/2, 5 - li.w/2) (35 + a0 + rs + li.w/2, top - 5 + li.w/2)
rect li1 (34 + a0 + rs - licon.w/2, top - 5 - li.w/2) (35 + a0 + rs + li.w/2, top - 5 + li.w/2)
rect li1 (34 + a0 + rs - licon.w/2, top - 5 - li.w/2) (34 + a0 + rs + licon.w/2, top - 5 + under_pin)
rect li1 (36 + a0 + rs + clear + step - li.w/2, 5 - li.w/2) (36 + a0 + rs + clear + step + li.w/2, top - 3)
contact mcon (36 + a0 + rs + clear + step, top - 3) h
wire met1 (36 + a0 + rs + clear + step, top - 3) (44 + a0 + rs + so + ox + tail, top - 3)

# SET_B on the shared ground
contact poly (32 + a0 + rs, 7) h
wire poly (31 + a0 + rs, 7) (33 + a0 + rs, 7)
rect li1 (32 + a0 + rs, 7 - li.w/2) (39 + li.w/2, 7 + li.w/2)
pin SET_B (39, 7)

# s2 pad shared by S's last gate and the Q inverter
contact poly (36 + a0 + rs + clear, 7) h
wire poly (35 + a0 + rs, 7) (37 + a0 + rs + so, 7)
rect li1 (36 + a0 + rs + clear - li.w/2, 7) (36 + a0 + rs + clear + li.w/2, top - 3)
contact mcon (36 + a0 + rs + clear, top - 3) h

# OUT: Q | s2 | rails | s3 | Q_N
diff n (36 + a0 + rs + so - diff_end, bot + edge) (40 + a0 + rs + so + diff_end, bot + edge + W(MN16))
diff p (36 + a0 + rs + so - diff_end, top - edge - W(MP16)) (40 + a0 + rs + so + diff_end, top - edge)
gate MN16 (37 + a0 + rs + so, bot + edge)
gate MP16 (37 + a0 + rs + so, top - edge - W(MP16))
gate MN17 (39 + a0 + rs + so, bot + edge)
gate MP17 (39 + a0 + rs + so, top - edge - W(MP17))
wire poly (37 + a0 + rs + so, bot + edge + W(MN16)) (37 + a0 + rs + so, top - edge - W(MP16))
wire poly (39 + a0 + rs + so, bot + edge + W(MN17)) (39 + a0 + rs + so, top - edge - W(MP17))
contact diff (36 + a0 + rs + so, 5 - under_pin)
contact diff (36 + a0 + rs + so, top - 5 + under_pin)
rect li1 (36 + a0 + rs + so - licon.w/2, 5 - under_pin) (36 + a0 + rs + so + licon.w/2, top - 5 + under_pin)
rect li1 (36 + a0 + rs + so, 7 - li.w/2) (49 + li.w/2, 7 + li.w/2)
pin Q (49, 7)
contact diff (38 + a0 + rs + so, 5 - under_pin)
rect li1 (38 + a0 + rs + so - licon.w/2, bot) (38 + a0 + rs + so + licon.w/2, 5 - under_pin)
contact diff (38 + a0 + rs + so, top - 5 + under_pin)
rect li1 (38 + a0 + rs + so - licon.w/2, top - 5 + under_pin) (38 + a0 + rs + so + licon.w/2, top)
contact diff (40 + a0 + rs + so, 5 - under_pin)
contact diff (40 + a0 + rs + so, top - 5 + under_pin)
rect li1 (40 + a0 + rs + so - licon.w/2, 5 - under_pin) (40 + a0 + rs + so + licon.w/2, top - 5 + under_pin)
rect li1 (51 - li.w/2, 7 - li.w/2) (40 + a0 + rs + so, 7 + li.w/2)
pin Q_N (51, 7)

# s3 pad right of Q_N, tied to the s3 track and XS's L column
contact poly (40 + a0 + rs + so + diff_end + licon.poly_pdiff_space + licon.w/2, 7)
wire poly (39 + a0 + rs + so, 7) (40 + a0 + rs + so + diff_end + licon.poly_pdiff_space + licon.w/2, 7)
rect li1 (40 + a0 + rs + so + diff_end + licon.poly_pdiff_space + licon.w/2 - li.w/2, 7) (40 + a0 + rs + so + diff_end + licon.poly_pdiff_space + licon.w/2 + li.w/2, top - 3)
rect li1 (40 + a0 + rs + so + diff_end + licon.poly_pdiff_space + licon.w/2 - li.w/2, top - 3 - li.w/2) (40 + a0 + rs + so + ox, top - 3 + li.w/2)
contact mcon (40 + a0 + rs + so + diff_end + licon.poly_pdiff_space + licon.w/2, top - 3) h

# clkp pad of XS's first gate
contact poly (40 + a0 + rs + so + ox - step, 7)
wire poly (41 + a0 + rs + so + ox, 7) (40 + a0 + rs + so + ox - step, 7)
rect li1 (40 + a0 + rs + so + ox - step - li.w/2, 7) (40 + a0 + rs + so + ox - step + li.w/2, top - 5)
contact mcon (40 + a0 + rs + so + ox - step, top - 5) h

# XS: L (m2 | s3) | C4 clkp | M s1 | C3 clkn | R (s3 | m2)
diff n (40 + a0 + rs + so + ox - diff_end, bot + edge) (44 + a0 + rs + so + ox + diff_end, bot + edge + W(MN10))
diff p (40 + a0 + rs + so + ox - diff_end, top - edge - W(MP15)) (44 + a0 + rs + so + ox + diff_end, top - edge)
gate MN10 (41 + a0 + rs + so + ox, bot + edge)
gate MP15 (41 + a0 + rs + so + ox, top - edge - W(MP15))
gate MN15 (43 + a0 + rs + so + ox, bot + edge)
gate MP10 (43 + a0 + rs + so + ox, top - edge - W(MP10))
wire poly (41 + a0 + rs + so + ox, bot + edge + W(MN10)) (41 + a0 + rs + so + ox, top - edge - W(MP15))
wire poly (43 + a0 + rs + so + ox, bot + edge + W(MN15)) (43 + a0 + rs + so + ox, top - edge - W(MP10))
contact diff (40 + a0 + rs + so + ox, 5 - under_pin)
contact diff (40 + a0 + rs + so + ox, top - 5 + under_pin)
contact diff (42 + a0 + rs + so + ox, 5 - under_pin)
contact diff (42 + a0 + rs + so + ox, top - 5 + under_pin)
rect li1 (42 + a0 + rs + so + ox - licon.w/2, 5 - under_pin) (42 + a0 + rs + so + ox + licon.w/2, top - 5 + under_pin)
contact mcon (42 + a0 + rs + so + ox, 3) h
contact diff (44 + a0 + rs + so + ox, 5 - under_pin)
contact diff (44 + a0 + rs + so + ox, top - 5 + under_pin)

# m2: up the L column and down the R column on the third track
rect li1 (40 + a0 + rs + so + ox - licon.w/2, 5 - under_pin) (40 + a0 + rs + so + ox + licon.w/2, top - 5 + li.w/2)
contact mcon (40 + a0 + rs + so + ox, top - 5) h
rect li1 (44 + a0 + rs + so + ox - licon.w/2, top - 5 - li.w/2) (44 + a0 + rs + so + ox + licon.w/2, top - 5 + under_pin)
contact mcon (44 + a0 + rs + so + ox, top - 5) h

# s3: L top on the top track, R bottom through the right margin
rect li1 (44 + a0 + rs + so + ox, 5 - under_pin - licon.w/2) (44 + a0 + rs + so + ox + tail + li.w/2, 5 - under_pin + licon.w/2)
contact mcon (44 + a0 + rs + so + ox + tail, bot + above_rail)
wire met1 (44 + a0 + rs + so + ox + tail, bot + above_rail) (44 + a0 + rs + so + ox + tail, top - 3)

# clkn: from its track up the R column to C3's pad, turned across R
rect li1 (44 + a0 + rs + so + ox - li.w/2, 5 - li.w/2) (44 + a0 + rs + so + ox + li.w/2, 7)
contact mcon (44 + a0 + rs + so + ox, 5) h
contact poly (44 + a0 + rs + so + ox, 7) h
wire poly (43 + a0 + rs + so + ox, 7) (44 + a0 + rs + so + ox, 7)
