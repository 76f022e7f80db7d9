.subckt khn_ota inp inn outp outn senp senn bo bg dbo dbg vcm ib vcp pd b7 b6 b5 b4 b3 b2 b1 b0 vdd vss

* PMOS BIAS
* The ib pin is the reference diode. One PMOS unit is pfet_01v8_lvt W=40 L=2.5 over
* 13 kOhm of res_high_po, 10 uA and 132 mV at tt. Other PMOS sources scale device
* and resistor together, so every mirror runs at the same density and drop.
* The drop is large to cut the noise of the loads and split tails. At ss_cold the
* tails still have 0.24 V and the loads 0.14 V of Vds above saturation.
xrpd vdd pr vss sky130_fd_pr__res_high_po w=0.69 l=27.2 ; one unit
xpd ib ib pr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; reference diode, 100 um2

* NMOS BIAS
* One NMOS unit is nfet_01v8_lvt W=30 L=4 over 4.2 kOhm, 10 uA and 42 mV at tt.
* The drop is kept small because the sinks must stay saturated under a 0.29 V bus
* at ss_hot. At 63 mV the folding sinks there lowered f0 by 5 % and raised Q by 10 %.
xrnf vdd nfr vss sky130_fd_pr__res_high_po w=0.69 l=27.2
xnf nb ib nfr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; one PMOS unit feeds it
xnd nb nb nr vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; reference diode, 120 um2
xrnd nr vss vss sky130_fd_pr__res_high_po w=0.69 l=7.6

* BOOSTER BIAS
xnbf pbb nb nbr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a tenth of a unit, 1 uA
xrnbf nbr vss vss sky130_fd_pr__res_high_po w=0.35 l=38.5
xpbd pbb pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; booster load reference, long for low gm/Id

* INPUT PAIR
* Split tails, two PMOS units each. V(vdd)-V(dt1) reads the tail current.
xrt1 vdd dt1 vss sky130_fd_pr__res_high_po w=1.38 l=27.2 ; 6.6 kOhm, 132 mV at tt
xt1a s1 ib dt1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; 10 uA each half
xt1b s1 ib dt1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrt2 vdd dt2 vss sky130_fd_pr__res_high_po w=1.38 l=27.2 ; 6.6 kOhm, 132 mV at tt
xt2a s2 ib dt2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; 10 uA each half
xt2b s2 ib dt2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Each device sits in its own n-well tied to its source, because body effect and a
* short channel both cost G_u (gm 330 uS at gm/Id 16, 2Rs 11.0 kOhm).
xm1 f1 inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xm2 f2 inn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=43.7 ; trimmed for G_u at tt, f0 near 1.01 MHz at the 1 MHz code

* FOLDING SINKS
* Two NMOS units each, so the ladders carry signal current only.
xf1a f1 nb sf1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 10 uA each half
xf1b f1 nb sf1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrf1 sf1 vss vss sky130_fd_pr__res_high_po w=1.38 l=7.6
xf2a f2 nb sf2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 10 uA each half
xf2b f2 nb sf2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrf2 sf2 vss vss sky130_fd_pr__res_high_po w=1.38 l=7.6

* DIVIDERS
* inp steers f1, which feeds the outn bus, so a positive input pushes current into outp.
xcdna f1 busn dumpa b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vdd vss khn_cdn
xcdnb f2 busp dumpb b7 b6 b5 b4 b3 b2 b1 b0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vdd vss khn_cdn

* KEEP-ALIVE SINKS
* Five eighths of a unit each. Every bus sinks 6.25 uA, of which the CMFB supplies
* 1.25 uA, so all four cascodes run at 5 uA and both buses of a divider match.
* W is set by simulation rather than by the ratio, because the resistor heads make
* w=0.43 fall short. It centres the output common mode over the corners, within
* 1 mV at tt, 16 mV high at ss_hot and 12 mV low at ss_cold.
xkp busp nb skp vss sky130_fd_pr__nfet_01v8_lvt w=19.3 l=4 ad=5.597 as=5.597 pd=39.18 ps=39.18
xrkp skp vss vss sky130_fd_pr__res_high_po w=0.43 l=7.6
xkn busn nb skn vss sky130_fd_pr__nfet_01v8_lvt w=19.3 l=4 ad=5.597 as=5.597 pd=39.18 ps=39.18
xrkn skn vss vss sky130_fd_pr__res_high_po w=0.43 l=7.6
xkda dumpa nb skda vss sky130_fd_pr__nfet_01v8_lvt w=19.3 l=4 ad=5.597 as=5.597 pd=39.18 ps=39.18
xrkda skda vss vss sky130_fd_pr__res_high_po w=0.43 l=7.6
xkdb dumpb nb skdb vss sky130_fd_pr__nfet_01v8_lvt w=19.3 l=4 ad=5.597 as=5.597 pd=39.18 ps=39.18
xrkdb skdb vss vss sky130_fd_pr__res_high_po w=0.43 l=7.6

* REGULATED CASCODES
* One booster each, at 3 uA. Its Vgs sets the bus voltage, and so the drain voltage of
* the folding sinks. At W = 30 the bus sits at 0.42 V at tt and 0.38 V at ss_hot, where a
* wider booster left the sinks near the edge of saturation, raised the excess phase and
* with it Q when hot. The narrow gate also loads the bus less, which keeps the booster
* loops above 52 degrees with the ladder's capacitance on either bus.
* The output-bus MIMs are reached through 200 kOhm, which puts a zero near 2.7 MHz into
* those booster loops and lets the booster output move ahead of its MIM after an overload.
* With the MIM on the booster output itself, the extracted transconductor at ff_cold gave
* Q near 10 at F = 255 and a limit cycle after a kick. The dump-bus MIMs stay direct,
* because a resistor there lowers the high-pass passband gain and does not help recovery.
xcp outp bg busp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbp bo busp vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; Vgs near 0.42 V at 3 uA
xlbp bo pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA, low gm/Id and light drain
xcbp mbo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 300 fF
xrzp bo mbo vss sky130_fd_pr__res_high_po w=0.35 l=196 ; 200 kOhm at tt

xcn outn gn busn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbn gn busn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xlbn gn pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA
xcbn mgn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrzn gn mgn vss sky130_fd_pr__res_high_po w=0.35 l=196

xcda vdd gda dumpa vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbda gda dumpa vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xlbda gda pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA
xcbda gda vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xcdb vdd dbg dumpb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbdb dbo dumpb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xlbdb dbo pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA
xcbdb dbo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* OVERLOAD SHUNTS
* When the ladder pushes more current into a bus than its cascode carries, the cascode
* cuts off and its booster output falls to VSS. The 3 uA load then needs about 80 ns to
* bring it back to the cascode's threshold, close to half a period at F = 255, and the
* filter went into a limit cycle. Each booster output is therefore watched by a small
* sense device, which hands a 1 uA source over to a diode as the booster output falls
* from about 0.76 V to 0.59 V (tt). The diode is mirrored onto the bus as a shunt to VSS
* and back onto the booster output as a pull-up, so the bus stays regulated through the
* overload. At rest the booster outputs sit at 1.0 to 1.3 V, the diodes below 0.1 V,
* and every shunt carries under 1 nA, so the block adds no noise or load.
* output bus p
xlsp dsp pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, as the booster reference
xtsp dsp bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sense, long for an early and gradual hand-over
xdsp dsp dsp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshp busp dsp vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.95 as=1.95 pd=14.1 ps=14.1 ; 16 times the diode
xmp pmp dsp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; twice the diode
xpmp pmp pmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpup bo pmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 times the PMOS diode, small drain on the booster output
* output bus n
xlsn dsn pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, as the booster reference
xtsn dsn gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sense, long for an early and gradual hand-over
xdsn dsn dsn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshn busn dsn vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.95 as=1.95 pd=14.1 ps=14.1 ; 16 times the diode
xmn pmn dsn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; twice the diode
xpmn pmn pmn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpun gn pmn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 times the PMOS diode, small drain on the booster output
* dump bus a
xlsda dsda pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, as the booster reference
xtsda dsda gda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sense, long for an early and gradual hand-over
xdsda dsda dsda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshda dumpa dsda vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.95 as=1.95 pd=14.1 ps=14.1 ; 16 times the diode
xmda pmda dsda vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; twice the diode
xpmda pmda pmda vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpuda gda pmda vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 times the PMOS diode, small drain on the booster output
* dump bus b
xlsdb dsdb pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, as the booster reference
xtsdb dsdb dbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sense, long for an early and gradual hand-over
xdsdb dsdb dsdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshdb dumpb dsdb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.95 as=1.95 pd=14.1 ps=14.1 ; 16 times the diode
xmdb pmdb dsdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 ; twice the diode
xpmdb pmdb pmdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpudb dbo pmdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 times the PMOS diode, small drain on the booster output

* PMOS LOADS
* Half a unit each, 5 uA at tt.
xrlp vdd lp vss sky130_fd_pr__res_high_po w=0.69 l=55.2
xlp cp ib lp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xclp outp vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; low Vsg leaves the load 0.19 V at ss_cold
xrln vdd ln vss sky130_fd_pr__res_high_po w=0.69 l=55.2
xln cn ib ln vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcln outn vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; low Vsg leaves the load 0.19 V at ss_cold

* CMFB
* Each sense device is split in two halves, one into each output bus, so the pairs
* steer common-mode current only. Steering into the regulated buses rather than the
* outputs keeps the sense drains off the output resistance. The reference halves go
* to the dump buses, so every pair device works at the same drain voltage. All pair
* devices are one small unit, which keeps the sense gates light on the shared
* high-pass node. The tails carry 2.5 uA, which halves the sense noise steered
* into the buses and leaves G_cm near 8 uS. With 1.25 uA tails the output common
* mode moved 30 to 40 mV at ss_hot.
xrta vdd ta vss sky130_fd_pr__res_high_po w=0.69 l=110.4
xta sa ib ta vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA
xsap busp senp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.63 uA each unit
xsan busn senp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsar1 dumpa vcm sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsar2 dumpb vcm sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

xrtb vdd tb vss sky130_fd_pr__res_high_po w=0.69 l=110.4
xtb sb ib tb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA
xsbp busp senn sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbn busn senn sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbr1 dumpa vcm sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbr2 dumpb vcm sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BIT INVERTERS
xi7p bn7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=0.5 for low leakage in power-down
xi7n bn7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi6p bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6n bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi5p bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi4p bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi3p bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi2p bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi1p bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi0p bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* POWER-DOWN
* Outputs and buses are left floating and drift toward VDD while powered down.
xipp pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipn pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xqib ib pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps to the off rail
xqpbb pbb pdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbo bo pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xqgn gn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xqgda gda pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xqgdb dbo pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends khn_ota
