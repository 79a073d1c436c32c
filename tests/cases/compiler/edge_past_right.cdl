* edge_past_right: compiler test case
.subckt edge_past_right VGND VNB VPB VPWR
.ends
