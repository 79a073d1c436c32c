* folsa_buf_2: buffer, X = A
* The output stage is two fingers of folsa_inv_1's size. The first stage has
* the same widths, because it shares their diffusion, and a narrower device
* would need a step in it that poly.4 and poly.7 leave no room for between
* gates 0.46 um apart. The pull-ups are 0.78 um wide, which leaves the poly
* contacts between the diffusions 15 nm over licon.14 and licon.9.
.subckt folsa_buf_2 A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
MN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
MP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
