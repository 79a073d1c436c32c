* folsa_fill_1: filler, no devices
.subckt folsa_fill_1 VGND VNB VPB VPWR
.ends
