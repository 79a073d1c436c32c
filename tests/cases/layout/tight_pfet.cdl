* tight_pfet: widened rule test case
.subckt tight_pfet VGND VNB VPB VPWR
MN1 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP1 VPWR VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
