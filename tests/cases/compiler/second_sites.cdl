* second_sites: compiler test case
.subckt second_sites VGND VNB VPB VPWR
MN1 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
