* folsa_inv_1, extracted by Magic
.subckt folsa_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.2054 ps=2.1 w=0.79 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.1352 ps=1.56 w=0.52 l=0.15
Cw0 A VGND 3.78e-17
Cw1 A VNB 1.6433e-16
Cw2 A VPB 6.575e-17
Cw3 A VPWR 3.45e-17
Cw4 A Y 5.048e-17
Cw5 VGND VNB 2.3018e-16
Cw6 VGND VPB 9.31e-18
Cw7 VGND VPWR 4.14e-17
Cw8 VGND Y 7.211e-17
Cw9 VNB VPB 3.0202e-16
Cw10 VNB VPWR 1.9281e-16
Cw11 VNB Y 8.824e-17
Cw12 VPB VPWR 5.599e-17
Cw13 VPB Y 1.942e-17
Cw14 VPWR Y 1.0917e-16
.ends folsa_inv_1
