* rule_tap_area: taps only
.subckt rule_tap_area VGND VNB VPB VPWR
.ends
