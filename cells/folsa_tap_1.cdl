* folsa_tap_1: well tap, VPB to VPWR and VNB to VGND
.subckt folsa_tap_1 VGND VNB VPB VPWR
.ends
