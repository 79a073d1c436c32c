* folsa_dfbbp_tg_1 ports, for the refusal cases that stop before any simulation
.subckt folsa_dfbbp_tg_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
.ends folsa_dfbbp_tg_1
