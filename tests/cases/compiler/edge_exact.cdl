* edge_exact: compiler test case
.subckt edge_exact VGND VNB VPB VPWR
.ends
