Two-pole loop with a Tian probe
* Inverting first stage and non-inverting second stage, so the loop closes
* with negative feedback. The probe sits between the second stage output
* (nl) and the first stage input (nx), which load each other through ro,
* ri and the capacitors on both sides.
g1 n1 0 nx 0 1m
r1 n1 0 10k
c1 n1 0 15.915494n
g2 0 nl n1 0 1m
ro nl 0 20k
c2 nl 0 100p
vtian nl nx dc 0 ac 1
itian 0 nx dc 0 ac 0
ri nx 0 20k
cx nx 0 59.15494p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 50 10 100meg
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 10 100meg
let v1_re = real(ac1.v(nx))
let v1_im = imag(ac1.v(nx))
let i1_re = real(ac1.vtian#branch)
let i1_im = imag(ac1.vtian#branch)
let v2_re = real(v(nx))
let v2_im = imag(v(nx))
let i2_re = real(vtian#branch)
let i2_im = imag(vtian#branch)
wrdata loop_lp.dat v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
.endc
.end
