KHN biquad supply current in power-down
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
vpd pds 0 {vdd}
xb sp sn pds vdd khn_bench

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

tran 10n 6u 4u 20n
let idd = -i(vdd)
let pd = v(xb.pd)
wrdata pd.dat pd idd
.endc
.end
