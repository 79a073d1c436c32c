* contact_off_diffusion: compiler test case
.subckt contact_off_diffusion VGND VNB VPB VPWR
.ends
