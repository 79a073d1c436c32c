* edge_past_left: compiler test case
.subckt edge_past_left VGND VNB VPB VPWR
.ends
