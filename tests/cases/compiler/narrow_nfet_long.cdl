* narrow_nfet_long: compiler test case
.subckt narrow_nfet_long VGND VNB VPB VPWR
MN1 VGND VGND VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.18
.ends
