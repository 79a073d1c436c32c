* narrow_nfet_plain_model: compiler test case
.subckt narrow_nfet_plain_model VGND VNB VPB VPWR
MN1 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.415 l=0.15
.ends
