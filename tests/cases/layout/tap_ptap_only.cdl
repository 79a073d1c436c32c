* tap_ptap_only: a tap with its well tie left out
.subckt tap_ptap_only VGND VNB VPB VPWR
.ends
