KHN biquad wake-up from power-down with a DC input
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm+50m}
vsn sn 0 dc {vicm-50m}
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xb sp sn pds vdd khn_bench

* the record is lengthened at low codes, where settling alone takes longer
.param tstop=21u
.tran 10n {tstop} 0 20n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

save v(xb.pd) v(sp) v(sn) v(xb.vcm) v(xb.hpp) v(xb.hpn) v(xb.bpp) v(xb.bpn) v(xb.lpp) v(xb.lpn)
+ v(xb.tail1a) v(xb.tail1b) v(xb.tail2a) v(xb.tail2b) v(xb.tail3a) v(xb.tail3b)
+ v(xb.tail4a) v(xb.tail4b) v(xb.tail5a) v(xb.tail5b)
run
let pd = v(xb.pd)
let vin = v(sp)-v(sn)
let lp = v(xb.lpp)-v(xb.lpn)
let bp = v(xb.bpp)-v(xb.bpn)
let hp = v(xb.hpp)-v(xb.hpn)
let vcm = v(xb.vcm)
wrdata wake.dat pd vin lp bp hp vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b
.endc
.end
