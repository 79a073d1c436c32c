* contact_across_edge: copy of folsa_conb_1, constant outputs, HI = 1, LO = 0
* Four-transistor diode-tied tie cell. MNA, with drain and gate on n1, holds
* n1 at VGND and MPH then drives HI from VPWR. MPB, with drain and gate on
* n2, holds n2 at VPWR and MNL then drives LO to VGND. No gate is wired to a
* rail, and a diode-tied device cannot hold its node at the far rail, so the
* circuit has one DC solution.
.subckt contact_across_edge VGND VNB VPB VPWR HI LO
MNA n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPH HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPB n2 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNL LO n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
