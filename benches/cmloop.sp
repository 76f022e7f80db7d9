KHN biquad common-mode and bus booster loop gains
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
vpd pds 0 0
xb sp sn pds vdd hpp hpn bpp bpn lpp lpn hcm hsen bcm bsen lcm lsen bout1 gout1 bout4 gout4 bout5 gout5
+ bdump1 gdump1 bdump4 gdump4 bdump5 gdump5 khn_bench_open

* TIAN PROBES
* common-mode loops: each broken between its detector and the sense pairs
vthm hcm hsen dc 0 ac 0
ithm 0 hsen dc 0 ac 0
vtbm bcm bsen dc 0 ac 0
itbm 0 bsen dc 0 ac 0
vtlm lcm lsen dc 0 ac 0
itlm 0 lsen dc 0 ac 0

* Bus boosters of Gm1, Gm4 and Gm5, each broken between its output and the
* cascode gate. The busn and dumpa boosters mirror busp and dumpb, so one of
* each kind is probed.
vtout1 bout1 gout1 dc 0 ac 0
itout1 0 gout1 dc 0 ac 0
vtdump1 bdump1 gdump1 dc 0 ac 0
itdump1 0 gdump1 dc 0 ac 0
vtout4 bout4 gout4 dc 0 ac 0
itout4 0 gout4 dc 0 ac 0
vtdump4 bdump4 gdump4 dc 0 ac 0
itdump4 0 gdump4 dc 0 ac 0
vtout5 bout5 gout5 dc 0 ac 0
itout5 0 gout5 dc 0 ac 0
vtdump5 bdump5 gdump5 dc 0 ac 0
itdump5 0 gdump5 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating-point checks
set op_nodes = ( xb.vcm hpp hpn bpp bpn lpp lpn
+ xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b )

op
wrdata op.dat $op_nodes

* WARM START
* each analysis below solves its operating point again, from nodesets of this one
source benches/warm_start.sp
op
wrdata warm_op.dat $op_nodes
let supply = v(vdd)
set supply = $&supply

* COMMON-MODE LOOPS
* at the bench code, one pair of runs per node: voltage injection, then current injection
foreach node h b l
  set probe = {$node}m
  set sense = {$node}sen
  alter @vt{$probe}[acmag] = 1
  ac dec 20 1k 1g
  set voltage_run = $curplot
  alter @vt{$probe}[acmag] = 0
  alter @it{$probe}[acmag] = 1
  ac dec 20 1k 1g
  alter @it{$probe}[acmag] = 0

  let v1_re = real({$voltage_run}.v($sense))
  let v1_im = imag({$voltage_run}.v($sense))
  let i1_re = real({$voltage_run}.vt{$probe}#branch)
  let i1_im = imag({$voltage_run}.vt{$probe}#branch)
  let v2_re = real(v($sense))
  let v2_im = imag(v($sense))
  let i2_re = real(vt{$probe}#branch)
  let i2_im = imag(vt{$probe}#branch)
  wrdata loop_{$node}p.dat v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
end

* BUS BOOSTER LOOPS
* At F = 0 every leg of Gm4 and Gm5 hangs on the dump bus, at F = 255 on the output bus.
foreach code 0 255
  foreach bit 0 1 2 3 4 5 6 7
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$supply
    alter @v.xb.xdrive.vf{$bit}[dc] = $&level
  end
  alter @v.xb.xdrive.vfcode[dc] = $code
  op
  wrdata op_f{$code}.dat $op_nodes

  foreach gm 1 4 5
    foreach bus out dump
      set probe = {$bus}{$gm}
      set sense = g{$probe}
      set sources = ( vt{$probe} it{$probe} )
      alter @$sources[1][acmag] = 1
      ac dec 20 1k 1g
      set voltage_run = $curplot
      alter @$sources[1][acmag] = 0
      alter @$sources[2][acmag] = 1
      ac dec 20 1k 1g
      alter @$sources[2][acmag] = 0

      let v1_re = real({$voltage_run}.v($sense))
      let v1_im = imag({$voltage_run}.v($sense))
      let i1_re = real({$voltage_run}.vt{$probe}#branch)
      let i1_im = imag({$voltage_run}.vt{$probe}#branch)
      let v2_re = real(v($sense))
      let v2_im = imag(v($sense))
      let i2_re = real(vt{$probe}#branch)
      let i2_im = imag(vt{$probe}#branch)
      wrdata loop_gm{$gm}_{$bus}_f{$code}.dat v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    end
  end
end
.endc
.end
