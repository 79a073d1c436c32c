* folsa_fill_1 supply current

* fill between the rails
xfill vgnd vnb vpb vpwr folsa_fill_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0

* the library's least transistors held off, drains as in folsa_conb_1
xn nd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0651 pd=0.73 as=0.1176 ps=1.4
xp 0 ps ps ps sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0651 pd=0.73 as=0.1176 ps=1.4
vnd nd 0 {vdd}
vps ps 0 {vdd}

* keep gmin off the junctions, where it would add about 1 pA a volt
.option gmin=1e-18

.control
set num_threads=1
op

* magnitudes, so that a negative reading cannot pass a lone max
let fill_current_fa = abs(i(vpwr)) * 1e15
let nfet_off_fa = abs(i(vnd)) * 1e15
let pfet_off_fa = abs(i(vps)) * 1e15
let least_off_fa = min(nfet_off_fa, pfet_off_fa)
let fill_share_pct = 100 * fill_current_fa / least_off_fa
echo fill_current_fa = $&fill_current_fa
echo nfet_off_fa = $&nfet_off_fa
echo pfet_off_fa = $&pfet_off_fa
echo fill_share_pct = $&fill_share_pct
.endc
.end
