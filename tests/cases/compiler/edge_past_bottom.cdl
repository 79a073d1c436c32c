* edge_past_bottom: compiler test case
.subckt edge_past_bottom VGND VNB VPB VPWR
.ends
