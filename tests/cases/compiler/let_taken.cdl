* let_taken: compiler test case
.subckt let_taken VGND VNB VPB VPWR
.ends
