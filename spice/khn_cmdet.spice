* Two native followers with joined sources, loaded by one sink from khn_bias.
* The source node follows the mean of the two inputs, so a differential signal
* reaches the transconductor's sense pairs only through the followers' mismatch,
* and then as common mode. The native device keeps the node within about 0.1 V
* of the input common mode at every corner, so the sense pairs keep their bias.
.subckt khn_cmdet inp inn cm vdd vss
xfp vdd inp cm vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; longest native bin, 2.8 mV sigma
xfn vdd inn cm vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends khn_cmdet
