khn_ota code sweep, differential output current for codes 0 to 255

* KLU: at ff_cold the 256 codes took 490 s against 783 s with Sparse 1.3, with the same currents to 1e-8
.options klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref 0 iref i=10u*(temper+273.15)/300.15
riref iref 0 10meg
vpd pd 0 0

* BIAS
* The unused sinks draw straight from VDD.
xbias iref pd ib1 vdd vdd vdd vdd vcp vcm vdd vdd vdd vdd 0 khn_bias

* INPUT
* A small differential step of both signs is applied per code, so the offset cancels.
vdiff dn 0 0
einp inps vcm dn 0 0.5
einn inns vcm dn 0 -0.5
rinp inps inp 1k
rinn inns inn 1k

* CODE
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* TRANSCONDUCTOR
* Both outputs are held at VCM, so the CMFB loop is open and the sources take the current.
xota inp inn outp outn outp outn bo bo dbo dbo vcm ib1 vcp pd ib1 vdd b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 khn_ota
ehold hold 0 vcm 0 1
vsensep outp hold 0
vsensen outn hold 0

.control
set num_threads=1

* No tail current means no bias, and then no data are written, so the measurement fails.
op
let supply = v(vdd)
let tail = v(vdd) - v(xota.dt1)
set supply = $&supply
set tail = $&tail
destroy all
setplot const
if $tail > 0.02

let codes = vector(256)
let currents = vector(256)
let k = 0
while k < 256
  let bit = 0
  while bit < 8
    let level = (floor(k/2^bit) - 2*floor(k/2^(bit+1)))*$supply
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  dc vdiff -0.01 0.01 0.02
  let differential = i(vsensep) - i(vsensen)
  let value = (differential[1] - differential[0])/2
  set sweep = $curplot
  setplot const
  let currents[k] = {$sweep}.value
  destroy $sweep
  let k = k + 1
end

* A fresh plot takes index as its scale, so code and iout are written as named columns.
setplot new
let index = codes
let code = codes
let iout = currents
set wr_vecnames
set wr_singlescale
wrdata codes.dat code iout

end
.endc

.end
