.subckt khn_filter inp inn hpp hpn bpp bpn lpp lpn f7 f6 f5 f4 f3 f2 f1 f0 q7 q6 q5 q4 q3 q2 q1 q0 pd iref vcm vdd vss
+ hcm hsen bcm bsen lcm lsen bohp bghp bobp bgbp bolp bglp dohp dghp dobp dgbp dolp dglp

* BIAS
xbias iref pd ib1 ib2 ib3 ib4 ib5 vcp vcm bcm lcm vcmd vdd vss khn_bias

* TRANSCONDUCTORS
* Gm1 input to HP, code 128
xgm1 inp inn hpp hpn hsen hsen bohp bghp dohp dghp vcm ib1 vcp pd ib1 vdd vdd vss vss vss vss vss vss vss vdd vss khn_ota
* Gm2 LP feedback to HP, code 128, inputs crossed for negative feedback
xgm2 lpn lpp hpp hpn hsen hsen bo2 bo2 do2 do2 vcm ib2 vcp pd ib2 vdd vdd vss vss vss vss vss vss vss vdd vss khn_ota
* Gm3 BP damping to HP, Q word, inputs crossed
xgm3 bpn bpp hpp hpn hsen hsen bo3 bo3 do3 do3 vcm ib3 vcp pd ib3 vdd q7 q6 q5 q4 q3 q2 q1 q0 vdd vss khn_ota
* Gm4 HP to BP integrator, F word
xgm4 hpp hpn bpp bpn bsen bsen bobp bgbp dobp dgbp vcmd ib4 vcp pd vdd ib4 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss khn_ota
* Gm5 BP to LP integrator, F word
xgm5 bpp bpn lpp lpn lsen lsen bolp bglp dolp dglp vcmd ib5 vcp pd vdd ib5 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss khn_ota

* SUMMING RESISTOR
* R = 2/G2 at code 128, so G2*R/2 = 1; same poly width as the degeneration resistors so the two track.
* Its midpoint is the common-mode detector of the high-pass node.
xrsuma hpp hcm vss sky130_fd_pr__res_high_po w=1 l=62.5
xrsumb hcm hpn vss sky130_fd_pr__res_high_po w=1 l=62.5

* COMMON-MODE DETECTORS
* Every sense pair sees the mean of its two outputs, not the outputs themselves. A mismatched
* pair splits a differential output into its two buses unevenly, which acts as an output
* conductance of either sign, up to about 0.6 uS in the mismatch samples, against the
* integrators' 10 uS at the 1 MHz code. The band-pass and low-pass references come through
* a detector of their own, so its level shift cancels.
xdetbp bpp bpn bcm vdd vss khn_cmdet
xdetlp lpp lpn lcm vdd vss khn_cmdet
xdetref vcm vcm vcmd vdd vss khn_cmdet

* INTEGRATING CAPACITORS
* Each MIM is reached through a poly resistor and an nfet_01v8 in triode gated at VDD, 2.3 and
* 4.0 kOhm at tt (model bench). The integrators' excess phase follows the ladder unit's resistance over process, supply
* and temperature, and the MOS part of the lead follows it too. The poly part keeps the lead from
* falling too far at the cold, fast corners. A larger lead lifts the integrators' gain above f0 and
* moves the top-code pole pair up into more lag. The MOS part is L = 1.3 rather than 1 to take back
* the lag of the MSB leg's units in khn_cdn: with L = 1.15 they left Q at the 3 MHz code at 3.19 at ss,
* 1.62 V, 27 C with fast passives, against 2.52 without them.
xlbpp bpp mbpp vss sky130_fd_pr__res_high_po w=1 l=6
xmbpp mbpp vdd cbpp vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.870 as=0.870 pd=6.58 ps=6.58
xlbpn bpn mbpn vss sky130_fd_pr__res_high_po w=1 l=6
xmbpn mbpn vdd cbpn vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.870 as=0.870 pd=6.58 ps=6.58
xllpp lpp mlpp vss sky130_fd_pr__res_high_po w=1 l=6
xmlpp mlpp vdd clpp vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.870 as=0.870 pd=6.58 ps=6.58
xllpn lpn mlpn vss sky130_fd_pr__res_high_po w=1 l=6
xmlpn mlpn vdd clpn vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.870 as=0.870 pd=6.58 ps=6.58
xcbpp cbpp vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xcbpn cbpn vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xclpp clpp vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xclpn clpn vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* About 30 fF straight on each band-pass and low-pass output. With the detectors the output-bus
* boosters of Gm4 and Gm5 lost about 3 degrees at F = 255 and ff_cold, where they see the filter's
* resonance through the cascode drain, and these capacitors lower that resonance's Q. The
* integrating MIMs are 0.1 um smaller to keep f0. The output-bus MIM resistors have since taken
* over on bus_pm, but taking these capacitors out cost gain error, Q at F = 167 or overload recovery.
xcsbpp bpp vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcsbpn bpn vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcslpp lpp vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcslpn lpn vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* WIRE LOADS
* estimates before layout: routing from five cells to the resistor and the MIM array
cwhpp hpp vss 20f
cwhpn hpn vss 20f
cwbpp bpp vss 30f
cwbpn bpn vss 30f
cwlpp lpp vss 30f
cwlpn lpn vss 30f
cwvcm vcm vss 50f
cwvcp vcp vss 50f
cwhcm hcm vss 10f
cwbcm bcm vss 10f
cwlcm lcm vss 10f
cwvcmd vcmd vss 20f
.ends khn_filter
