KHN biquad pole frequency over the frequency word
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
vpd pds 0 0
xb sp sn pds vdd khn_bench

* ngspice starts every analysis from its junction guesses, and the ladder devices all sit at zero Vds, where
* plain Newton steps swing the ladder nodes by kilovolts. The first operating point therefore goes straight to
* gmin stepping, and every code after it starts from nodesets (see below).
.options noopiter

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating-point checks
set op_nodes = ( xb.vcm xb.hpp xb.hpn xb.bpp xb.bpn xb.lpp xb.lpn
+ xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b )

op
wrdata op.dat $op_nodes

* WARM START
* every code starts from nodesets of the first operating point
source benches/warm_start.sp
op
wrdata warm_op.dat $op_nodes

* each code from f0/2.5 to 2.5 f0 of its nominal 18 kHz per step, and 100 kHz more at the top for the low
* codes, where the bus impedance makes every set bit read heavy. The pole frequency is the band-pass peak.
* At 60 points a decade its parabola lies within 0.01 % of the peak at Q = 2 and 0.05 % at Q = 5, and the
* operating point, not the AC points, sets the time of each code. The low-pass phase is written beside it.
* The code sources are altered in place, since a reset would parse the netlist again for every code.
let supply = v(vdd)
set supply = $&supply
foreach hundreds 0 1 2
  foreach tens 0 1 2 3 4 5 6 7 8 9
    foreach units 0 1 2 3 4 5 6 7 8 9
      let code = {$hundreds}{$tens}{$units}
      let supply = $supply
      if code > 0 & code < 256
        foreach bit 0 1 2 3 4 5 6 7
          let level = (floor(code/2^$bit) - 2*floor(code/2^($bit+1)))*supply
          alter @v.xb.xdrive.vf{$bit}[dc] = $&level
        end
        let fstart = code*18e3/2.5
        let fstop = code*18e3*2.5 + 100e3
        ac dec 60 $&fstart $&fstop
        let lp_deg = 180/pi*cph(v(xb.lpp)-v(xb.lpn))
        let bp_db = db(v(xb.bpp)-v(xb.bpn))
        wrdata sweep_{$hundreds}{$tens}{$units}.dat lp_deg bp_db
        destroy all
      end
    end
  end
end
.endc
.end
