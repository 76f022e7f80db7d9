.subckt khn_cmdet inp inn cm vdd vss

* FOLLOWERS
* The joined sources follow the mean of the two inputs, so a differential signal reaches the
* sense pairs only through the followers' mismatch, and then as common mode. The sink is one
* unit from khn_bias. Native devices hold the node 0.04 to 0.15 V below the input common mode
* over the corners (0.08 V at tt), where an lvt follower would leave the sink no headroom at ss_cold.
xfp vdd inp cm vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; longest native bin, 2.8 mV sigma
xfn vdd inn cm vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends khn_cmdet
