KHN biquad supply power in operation
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
vpd pds 0 0
xb sp sn pds vdd khn_bench

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* idle current from a transient, since a failed operating point would fall back to one silently
tran 10n 6u 4u 20n
let idd = -i(vdd)
let vcm = v(xb.vcm)
wrdata power.dat vdd idd vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b
.endc
.end
