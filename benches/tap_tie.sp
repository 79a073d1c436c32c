* folsa_tap_1 body ties

* tap between the rails
xtap vgnd vnb vpb vpwr folsa_tap_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* wells held just off their rails
vpb vpb 0 {vdd - 0.01}
vnb vnb 0 {0.01}

.control
set num_threads=1
op
* resistance of each tie, 1e15 ohm for an open
let pb_current = abs(i(vpb))
let nb_current = abs(i(vnb))
let vpb_vpwr_ohm = abs(v(vpwr) - v(vpb)) / (pb_current + 1e-17)
let vnb_vgnd_ohm = abs(v(vnb) - v(vgnd)) / (nb_current + 1e-17)
echo vpb_vpwr_ohm = $&vpb_vpwr_ohm
echo vnb_vgnd_ohm = $&vnb_vgnd_ohm
.endc
.end
