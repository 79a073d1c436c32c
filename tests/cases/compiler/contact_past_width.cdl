* contact_past_width: copy of folsa_inv_1, inverter, Y = !A
* MP1 is 0.78 um wide, which leaves the input contact between the
* diffusions 15 nm over licon.14 and licon.9.
.subckt contact_past_width A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
