* khn_bias: IREF mirror, cascode gate voltages, VCM divider and power-down

.subckt khn_bias iref pd ib1 ib2 ib3 ib4 ib5 vcp vcm idet1 idet2 idet3 vdd vss

* POWER-DOWN INVERTER
* The PMOS is 0.5 um long to keep its off current out of the power-down budget at 125 C.
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE BRANCH
* IREF drops 0.2 V across xrcas (19 um, about 20 kOhm), which lifts the cascode gates above
* the mirror gates and leaves about 0.2 V across every mirror device without a second bias branch.
* Mirror unit w=8 l=4 carries half of IREF. Cascode w=8 l=1 is wide so its Vgs stays near the
* mirror's and the outputs comply down to about 0.3 V.
xrcas iref gate vss sky130_fd_pr__res_high_po w=0.35 l=19
xcas0a gate iref src0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas0b gate iref src0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir0a src0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir0b src0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Shorting the pin, rather than opening it, keeps the reference source that stays on in
* power-down off every junction. w=2 holds the pin under 10 mV at 13 uA.
xrefsw iref pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT SINKS
* two units each, ratio 1 to IREF
xcas1a ib1 iref src1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas1b ib1 iref src1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir1a src1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir1b src1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcas2a ib2 iref src2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas2b ib2 iref src2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir2a src2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir2b src2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcas3a ib3 iref src3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas3b ib3 iref src3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir3a src3 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir3b src3 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcas4a ib4 iref src4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas4b ib4 iref src4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir4a src4 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir4b src4 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

xcas5a ib5 iref src5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas5b ib5 iref src5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir5a src5 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir5b src5 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DETECTOR SINKS
* one unit each, for the common-mode detectors of the band-pass and low-pass nodes and their reference
xcas7 idet1 iref src7 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir7 src7 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas8 idet2 iref src8 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir8 src8 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas9 idet3 iref src9 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir9 src9 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS CASCODE GATE
* One unit sinks IREF/2 through xrvcp (81 um, about 82 kOhm) from an lvt diode, so vcp sits 1.0 V
* below VDD at tt (0.87 to 1.19 V over the corners). The switched loads then keep 0.24 to 0.40 V
* of Vds at F = 255, where their current tracks the switched sinks. pfet_01v8 would
* need over 1 V of Vsg at 5 uA and leave no room for the IR drop.
xcas6 vcp iref src6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir6 src6 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrvcp pgate vcp vss sky130_fd_pr__res_high_po w=0.35 l=81
xdiop pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpgclamp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcpclamp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE DIVIDER
* 16 over 9 equal units (l=20, about 21 kOhm each) give 0.36*VDD. The tap sees about 120 kOhm,
* so 1 pF settles to 1 % in about 0.6 us. The switch is 0.5 um long because at 0.15 um it leaked
* 1 uA at ff and 125 C, and 16 um wide so its resistance stays near 0.1 % of the string.
xcmsw top pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrcm1 top upper1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm6 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm7 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm8 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm9 upper8 upper9 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm10 upper9 upper10 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm11 upper10 upper11 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm12 upper11 upper12 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm13 upper12 upper13 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm14 upper13 upper14 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm15 upper14 upper15 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm16 upper15 vcm vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm17 vcm lower1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm18 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm19 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm20 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm21 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm22 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm23 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm24 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcm25 lower8 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xcmclamp vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends khn_bias
