KHN biquad pole frequency across one step of the frequency word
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

set op_nodes = ( xb.vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn
+ xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b )

* The code fcode first, then the code below it. Both share one window, from f0/2.5 to 2.5 f0 of the upper
* code's nominal 18 kHz per step as in the sweep, at 1000 points a decade: 0.23 % between points, so the
* parabola through the three highest lies far closer to the band-pass peak than the 0.5 % of one LSB at
* the top of the word.
op
wrdata op.dat $op_nodes
let upper = v(xb.xdrive.fcn)
let supply = v(vdd)
set upper = $&upper
set supply = $&supply
let fstart = $upper*18e3/2.5
let fstop = $upper*18e3*2.5 + 100e3
set fstart = $&fstart
set fstop = $&fstop
ac dec 1000 $fstart $fstop
let bp_db = db(v(xb.bpp)-v(xb.bpn))
wrdata carry_upper.dat bp_db
destroy all

* the code sources are altered in place, as in the sweep
let code = $upper - 1
foreach bit 0 1 2 3 4 5 6 7
  let level = (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))*$supply
  alter @v.xb.xdrive.vf{$bit}[dc] = $&level
end
op
wrdata op_lower.dat $op_nodes
ac dec 1000 $fstart $fstop
let bp_db = db(v(xb.bpp)-v(xb.bpn))
wrdata carry_lower.dat bp_db
.endc
.end
