KHN biquad response at the 1 MHz, Q=2 code
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
vpd pds 0 0
xb sp sn pds vdd khn_bench

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
wrdata op.dat xb.vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b

* sweep scaled to the code, 18 kHz per step nominal
let fstart = v(xb.xdrive.fcn)*18e3/200
let fstop = v(xb.xdrive.fcn)*18e3*30
ac dec 100 $&fstart $&fstop

let lp = v(xb.lpp)-v(xb.lpn)
let bp = v(xb.bpp)-v(xb.bpn)
let hp = v(xb.hpp)-v(xb.hpn)
let lp_db = db(lp)
let bp_db = db(bp)
let hp_db = db(hp)
let lp_deg = 180/pi*cph(lp)
let bp_deg = 180/pi*cph(bp)
let hp_deg = 180/pi*cph(hp)
wrdata resp.dat lp_db lp_deg bp_db bp_deg hp_db hp_deg
.endc
.end
