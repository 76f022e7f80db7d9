KHN biquad low-pass distortion, 100 mVpp differential at 100 kHz
.include khn_bench.spice

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} sin({vicm} 25m 100k)
vsn sn 0 dc {vicm} sin({vicm} -25m 100k)
vpd pds 0 0
xb sp sn pds vdd khn_bench

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* two periods after four of settling
tran 5n 60u 40u 10n
linearize
let lp = v(xb.lpp)-v(xb.lpn)
let vin = v(sp)-v(sn)
let vcm = v(xb.vcm)
wrdata thd.dat lp vin vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b
.endc
.end
