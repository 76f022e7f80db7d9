.include khn_filter.spice

* The loop-break ports of khn_filter are tied here. Benches that probe the common-mode and bus loops
* instantiate khn_filter, and everything else instantiates this macro.

.subckt khn_biquad inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd vss
xfilter inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd vss
+ hcm hcm bcm bcm lcm lcm bohp bohp bobp bobp bolp bolp dohp dohp dobp dobp dolp dolp khn_filter
.ends khn_biquad
