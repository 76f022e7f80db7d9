KHN biquad common-mode and bus booster loop gains
.include khn_bench.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm}
vsn sn 0 dc {vicm}
vpd pds 0 0
xb sp sn pds vdd hpp hpn bpp bpn lpp lpn shp shn sbp sbn slp sln bohp bghp bobp bgbp bolp bglp
+ dohp dohp dobp dobp dolp dolp khn_bench_open

* TIAN PROBES
* common-mode loops: both sense paths of a node broken together and driven alike
vthpp hpp shp dc 0 ac 0
vthpn hpn shn dc 0 ac 0
ithpp 0 shp dc 0 ac 0
ithpn 0 shn dc 0 ac 0
vtbpp bpp sbp dc 0 ac 0
vtbpn bpn sbn dc 0 ac 0
itbpp 0 sbp dc 0 ac 0
itbpn 0 sbn dc 0 ac 0
vtlpp lpp slp dc 0 ac 0
vtlpn lpn sln dc 0 ac 0
itlpp 0 slp dc 0 ac 0
itlpn 0 sln dc 0 ac 0
* output-bus boosters of Gm1, Gm4 and Gm5
vtbush bohp bghp dc 0 ac 0
itbush 0 bghp dc 0 ac 0
vtbusb bobp bgbp dc 0 ac 0
itbusb 0 bgbp dc 0 ac 0
vtbusl bolp bglp dc 0 ac 0
itbusl 0 bglp dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
wrdata op.dat xb.vcm hpp hpn bpp bpn lpp lpn xb.tail1a xb.tail1b xb.tail2a xb.tail2b xb.tail3a xb.tail3b xb.tail4a xb.tail4b xb.tail5a xb.tail5b

* one pair of runs per loop: voltage injection, then current injection
foreach loop hp bp lp bush busb busl
  strcmp other $loop hp
  if $other = 0
    set probe = hpp
    set sense = shp
    set sources = ( vthpp vthpn ithpp ithpn )
    set file = loop_hp.dat
  end
  strcmp other $loop bp
  if $other = 0
    set probe = bpp
    set sense = sbp
    set sources = ( vtbpp vtbpn itbpp itbpn )
    set file = loop_bp.dat
  end
  strcmp other $loop lp
  if $other = 0
    set probe = lpp
    set sense = slp
    set sources = ( vtlpp vtlpn itlpp itlpn )
    set file = loop_lp.dat
  end
  strcmp other $loop bush
  if $other = 0
    set probe = bush
    set sense = bghp
    set sources = ( vtbush vtbush itbush itbush )
    set file = loop_bus_hp.dat
  end
  strcmp other $loop busb
  if $other = 0
    set probe = busb
    set sense = bgbp
    set sources = ( vtbusb vtbusb itbusb itbusb )
    set file = loop_bus_bp.dat
  end
  strcmp other $loop busl
  if $other = 0
    set probe = busl
    set sense = bglp
    set sources = ( vtbusl vtbusl itbusl itbusl )
    set file = loop_bus_lp.dat
  end

  alter @$sources[1][acmag] = 1
  alter @$sources[2][acmag] = 1
  ac dec 20 1k 1g
  set voltage_run = $curplot
  alter @$sources[1][acmag] = 0
  alter @$sources[2][acmag] = 0
  alter @$sources[3][acmag] = 1
  alter @$sources[4][acmag] = 1
  ac dec 20 1k 1g
  alter @$sources[3][acmag] = 0
  alter @$sources[4][acmag] = 0

  let v1_re = real({$voltage_run}.v($sense))
  let v1_im = imag({$voltage_run}.v($sense))
  let i1_re = real({$voltage_run}.vt{$probe}#branch)
  let i1_im = imag({$voltage_run}.vt{$probe}#branch)
  let v2_re = real(v($sense))
  let v2_im = imag(v($sense))
  let i2_re = real(vt{$probe}#branch)
  let i2_im = imag(vt{$probe}#branch)
  wrdata $file v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
end
.endc
.end
