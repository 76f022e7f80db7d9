* Every element is the same nfet_01v8 unit (W=0.6 L=2.8), because mixing sizes shifts
* VT. The unit's RC is the integrators' largest lag and grows with L squared, so L is
* as short as code_min_step allows; W keeps the resistance, and with it the noise, of
* the first cut's W=0.84 L=4 unit. R is one unit gated by VDD, and 2R is one unit
* in series with one switch. Division is exact only while out and dump sit at the
* same voltage.
.subckt khn_cdn in out dump b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vdd vss

* BIT 7
xl7 in vdd m7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo7 m7 b7 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd7 m7 bn7 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs7 in vdd n6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 6
xl6 n6 vdd m6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo6 m6 b6 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd6 m6 bn6 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs6 n6 vdd n5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 5
xl5 n5 vdd m5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo5 m5 b5 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd5 m5 bn5 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs5 n5 vdd n4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 4
xl4 n4 vdd m4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo4 m4 b4 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd4 m4 bn4 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs4 n4 vdd n3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 3
xl3 n3 vdd m3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo3 m3 b3 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd3 m3 bn3 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs3 n3 vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 2
xl2 n2 vdd m2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo2 m2 b2 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd2 m2 bn2 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs2 n2 vdd n1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 1
xl1 n1 vdd m1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo1 m1 b1 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd1 m1 bn1 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs1 n1 vdd n0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* BIT 0
xl0 n0 vdd m0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xo0 m0 b0 out vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xd0 m0 bn0 dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* TERMINATION
* The second unit stands for a switch that is always on, so the last 2R matches the legs.
xlt n0 vdd mt vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xdt mt vdd dump vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* LAG OF BIT 7
* Current for the lower bits crosses more of the ladder's RC than the MSB leg's, so the
* integrator lags more at F = 127 than at 128, and Q and the pole frequency fall across
* that carry. Three units with drain and source on m7, their channel to the gate at VDD
* as in every ladder unit, give the MSB leg about 45 fF and a lag that follows the
* ladder's over the corners. The pole then rises by 0.27 to 0.74 % at that carry at the
* four corners; without them it fell by 0.30 % at ss_hot. Two units, with the lead of
* khn_filter at L = 1.25, left it 0.01 % there.
xc7a m7 vdd m7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xc7b m7 vdd m7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
xc7c m7 vdd m7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=2.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

.ends khn_cdn
