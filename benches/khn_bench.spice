* KHN biquad bench fixture

.include ../spice/khn_biquad.spice

* SOLVER
* KLU: the extracted filter has about 6700 equations. On the THD deck at tt it gave the same THD and gain
* to six digits as Sparse 1.3 in 234 s against 442 s, and the sweep's nodeset loads take half the time
* (design note on the sweep run time). The noise bench goes back to Sparse 1.3, since ngspice has no noise
* analysis with KLU.
.options klu

* CODES AND BENCH SETTINGS
* fcode puts f0 near 1 MHz at tt, and qcode gives the Q nearest 2 that holds at the 1 MHz code at every corner, both read off resp.
* qcode is a single bit, because the low ladder bits of the damping transconductor add lag that raises Q at the top codes.
.param fcode=55 qcode=64
* rsrc and cload span the datasheet's drive (0 to 1 kOhm per input pin) and load (0 to 0.1 pF per output pin)
.param cload=0.1p rsrc=1k irefscale=1 vicm={0.36*vdd}
.func bit(n,k) {floor(n/2**k) - 2*floor(n/2**(k+1))}

* DRIVE AND LOAD
.subckt khn_drive sp sn pds inp inn pd iref f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 hpp hpn bpp bpn lpp lpn
rsp sp inp {rsrc}
rsn sn inn {rsrc}
rpd pds pd 1k

* the frequency code as a voltage, so control scripts can scale their sweeps
vfcode fcn 0 {fcode}

vf7 f7s 0 {vdd*bit(fcode,7)}
rf7 f7s f7 1k
vf6 f6s 0 {vdd*bit(fcode,6)}
rf6 f6s f6 1k
vf5 f5s 0 {vdd*bit(fcode,5)}
rf5 f5s f5 1k
vf4 f4s 0 {vdd*bit(fcode,4)}
rf4 f4s f4 1k
vf3 f3s 0 {vdd*bit(fcode,3)}
rf3 f3s f3 1k
vf2 f2s 0 {vdd*bit(fcode,2)}
rf2 f2s f2 1k
vf1 f1s 0 {vdd*bit(fcode,1)}
rf1 f1s f1 1k
vf0 f0s 0 {vdd*bit(fcode,0)}
rf0 f0s f0 1k
vq7 q7s 0 {vdd*bit(qcode,7)}
rq7 q7s q7 1k
vq6 q6s 0 {vdd*bit(qcode,6)}
rq6 q6s q6 1k
vq5 q5s 0 {vdd*bit(qcode,5)}
rq5 q5s q5 1k
vq4 q4s 0 {vdd*bit(qcode,4)}
rq4 q4s q4 1k
vq3 q3s 0 {vdd*bit(qcode,3)}
rq3 q3s q3 1k
vq2 q2s 0 {vdd*bit(qcode,2)}
rq2 q2s q2 1k
vq1 q1s 0 {vdd*bit(qcode,1)}
rq1 q1s q1 1k
vq0 q0s 0 {vdd*bit(qcode,0)}
rq0 q0s q0 1k

* PTAT reference returned to ground, so supply current counts the macro alone
biref 0 iref i={irefscale*10u*(temper+273.15)/300.15}
rirefp iref 0 10meg

clhpp hpp 0 {cload}
clhpn hpn 0 {cload}
clbpp bpp 0 {cload}
clbpn bpn 0 {cload}
cllpp lpp 0 {cload}
cllpn lpn 0 {cload}
.ends khn_drive

* MACRO
.subckt khn_bench sp sn pds vdd
xdut inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd 0 khn_biquad
xdrive sp sn pds inp inn pd iref f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 hpp hpn bpp bpn lpp lpn khn_drive
* drops across the tail degeneration resistors
btail1a tail1a 0 v=v(vdd)-v(xdut.xfilter.xgm1.dt1)
btail1b tail1b 0 v=v(vdd)-v(xdut.xfilter.xgm1.dt2)
btail2a tail2a 0 v=v(vdd)-v(xdut.xfilter.xgm2.dt1)
btail2b tail2b 0 v=v(vdd)-v(xdut.xfilter.xgm2.dt2)
btail3a tail3a 0 v=v(vdd)-v(xdut.xfilter.xgm3.dt1)
btail3b tail3b 0 v=v(vdd)-v(xdut.xfilter.xgm3.dt2)
btail4a tail4a 0 v=v(vdd)-v(xdut.xfilter.xgm4.dt1)
btail4b tail4b 0 v=v(vdd)-v(xdut.xfilter.xgm4.dt2)
btail5a tail5a 0 v=v(vdd)-v(xdut.xfilter.xgm5.dt1)
btail5b tail5b 0 v=v(vdd)-v(xdut.xfilter.xgm5.dt2)
.ends khn_bench

* FILTER WITH ITS LOOPS OPEN
* the common-mode sense and bus booster loops end on ports, for loop-gain probes
.subckt khn_bench_open sp sn pds vdd hpp hpn bpp bpn lpp lpn hcm hsen bcm bsen lcm lsen bohp bghp bobp bgbp bolp bglp
+ dohp dghp dobp dgbp dolp dglp
xdut inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd 0 hcm hsen bcm bsen lcm lsen bohp bghp bobp bgbp bolp bglp
+ dohp dghp dobp dgbp dolp dglp khn_filter
xdrive sp sn pds inp inn pd iref f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 hpp hpn bpp bpn lpp lpn khn_drive
* drops across the tail degeneration resistors
btail1a tail1a 0 v=v(vdd)-v(xdut.xgm1.dt1)
btail1b tail1b 0 v=v(vdd)-v(xdut.xgm1.dt2)
btail2a tail2a 0 v=v(vdd)-v(xdut.xgm2.dt1)
btail2b tail2b 0 v=v(vdd)-v(xdut.xgm2.dt2)
btail3a tail3a 0 v=v(vdd)-v(xdut.xgm3.dt1)
btail3b tail3b 0 v=v(vdd)-v(xdut.xgm3.dt2)
btail4a tail4a 0 v=v(vdd)-v(xdut.xgm4.dt1)
btail4b tail4b 0 v=v(vdd)-v(xdut.xgm4.dt2)
btail5a tail5a 0 v=v(vdd)-v(xdut.xgm5.dt1)
btail5b tail5b 0 v=v(vdd)-v(xdut.xgm5.dt2)
.ends khn_bench_open
