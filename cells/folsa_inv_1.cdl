* folsa_inv_1: inverter, Y = !A
.subckt folsa_inv_1 A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
