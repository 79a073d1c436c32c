* contact_exact: compiler test case
.subckt contact_exact VGND VNB VPB VPWR
.ends
