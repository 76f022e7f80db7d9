KHN biquad low-pass output noise at the 1 MHz, Q=2 code
.include khn_bench.spice
* ngspice has no noise analysis with KLU, which the fixture selects
.options sparse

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

* one summary point keeps every device's integrated share in noise2
noise v(xb.lpp,xb.lpn) vsp dec 20 1k 10meg 1
setplot noise1
let onoise = onoise_spectrum
wrdata noise.dat onoise
setplot noise2
print all > contrib.txt
.endc
.end
