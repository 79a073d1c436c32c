* edge_past_top: compiler test case
.subckt edge_past_top VGND VNB VPB VPWR
.ends
