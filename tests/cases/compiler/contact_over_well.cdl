* contact_over_well: copy of folsa_dfbbp_tg_1, rising-edge D flip-flop, asynchronous active-low set and reset
*
* D is inverted to dn and passed by a transmission gate into the master
* while CLK is low. The master and the slave each hold their state in a
* loop of two NAND2 gates closed by a second transmission gate, so no
* device fights another at any clock edge.
*
*   master  m2 = !(m1 & SET_B)    m3 = !(m2 & RESET_B), fed back to m1 while CLK is high
*   slave   s2 = !(s1 & RESET_B)  s3 = !(s2 & SET_B),   fed back to s1 while CLK is low
*   outputs Q = !s2, Q_N = !s3
*
* SET_B low forces m2 and s3 high, so Q goes high and Q_N low at any clock
* level. RESET_B low forces m3 and s2 high, so Q goes low and Q_N high.
*
* With SET_B and RESET_B both low, all four NAND2 outputs are high, so Q
* and Q_N are both low. Releasing one of them first leaves the cell in the
* state of the other: releasing SET_B first gives Q = 0, Q_N = 1, and
* releasing RESET_B first gives Q = 1, Q_N = 0. Releasing both together
* leaves the state undefined. The Liberty states this as
* clear_preset_var1 : L and clear_preset_var2 : L, and every flip-flop of
* the library must do the same.
*
* Pull-ups are pfet_01v8_hvt and pull-downs nfet_01v8, all at L = 0.15 um.
* The internal devices are 0.42 um wide and the output inverters have the
* sizes of folsa_inv_1.
.subckt contact_over_well CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N

* clock: clkn = !CLK, clkp = CLK
MN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* data input: dn = !D
MN3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP3 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master input gate, open while CLK is low
MN4 dn clkn m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP4 dn clkp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master forward: m2 = !(m1 & SET_B)
MN5 m2 m1 mn5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN6 mn5 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP5 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP6 m2 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master feedback: m3 = !(m2 & RESET_B)
MN7 m3 m2 mn7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN8 mn7 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP7 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP8 m3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master feedback gate, open while CLK is high
MN9 m3 clkp m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP9 m3 clkn m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master to slave gate, open while CLK is high
MN10 m2 clkp s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP10 m2 clkn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave forward: s2 = !(s1 & RESET_B)
MN11 s2 s1 sn11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN12 sn11 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP11 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP12 s2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave feedback: s3 = !(s2 & SET_B)
MN13 s3 s2 sn13 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN14 sn13 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP13 s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP14 s3 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave feedback gate, open while CLK is low
MN15 s3 clkn s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP15 s3 clkp s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* outputs
MN16 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP16 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MN17 Q_N s3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP17 Q_N s3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
