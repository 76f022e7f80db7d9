KHN biquad recovery from an 0.8 V differential input kick on a DC input
.include khn_bench.spice

* KICK
* vdc differential, vkick more for twidth from tkick, then vdc+vafter; trec of record follows
* The ring rows set vdc=0 and vafter=vkick, a small step with no DC input.
.param tkick=2u twidth=0.5u tedge=10n trec=16u
.param vdc=100m vkick=0.8 vafter=0
.param tstop={tkick+twidth+2*tedge+trec}

vdd vdd 0 {vdd}
vsp sp 0 pwl(0 {vicm+vdc/2} {tkick} {vicm+vdc/2} {tkick+tedge} {vicm+(vdc+vkick)/2}
+ {tkick+tedge+twidth} {vicm+(vdc+vkick)/2} {tkick+2*tedge+twidth} {vicm+(vdc+vafter)/2})
vsn sn 0 pwl(0 {vicm-vdc/2} {tkick} {vicm-vdc/2} {tkick+tedge} {vicm-(vdc+vkick)/2}
+ {tkick+tedge+twidth} {vicm-(vdc+vkick)/2} {tkick+2*tedge+twidth} {vicm-(vdc+vafter)/2})
vpd pds 0 0
xb sp sn pds vdd khn_bench

.tran 10n {tstop} 0 20n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

save v(sp) v(sn) v(xb.vcm) v(xb.hpp) v(xb.hpn) v(xb.bpp) v(xb.bpn) v(xb.lpp) v(xb.lpn)
+ v(xb.tail1a) v(xb.tail1b) v(xb.tail2a) v(xb.tail2b) v(xb.tail3a) v(xb.tail3b)
+ v(xb.tail4a) v(xb.tail4b) v(xb.tail5a) v(xb.tail5b)
run
let vin = v(sp)-v(sn)
let lp = v(xb.lpp)-v(xb.lpn)
let bp = v(xb.bpp)-v(xb.bpn)
let hp = v(xb.hpp)-v(xb.hpn)
let vcm = v(xb.vcm)
wrdata kick.dat vin lp bp hp vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b
.endc
.end
