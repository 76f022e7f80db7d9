.subckt khn_ota inp inn outp outn senp senn bo bg dbo dbg vcm ib vcp pd cmfast cmslow b7 b6 b5 b4 b3 b2 b1 b0 vdd vss

* PMOS BIAS
* The ib pin is the reference diode. One PMOS unit is pfet_01v8_lvt W=40 L=2.5 over
* 13 kOhm of res_high_po, 10 uA and 132 mV at tt. Other PMOS sources scale device
* and resistor together, so every mirror runs at the same density and drop.
* The drop is large to cut the noise of the loads and split tails. At ss_cold the
* tails still have 0.22 V and the switched loads 0.13 V of Vds above saturation.
* The res_high_po head counts for about 0.87 um of body at w=0.69, so a resistor
* of n units is n*(l+1.11)-1.11 um long in the reference, steered sinks and
* switched loads. Scaling the body alone, or halving the width, left whole groups
* 2.5 to 4 % off.
xrpd vdd pr vss sky130_fd_pr__res_high_po w=0.69 l=27.2 ; one unit
xpd ib ib pr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; reference diode, 100 um2

* NMOS BIAS
* One NMOS unit is nfet_01v8_lvt W=30 L=4 over 4.2 kOhm, 10 uA and 42 mV at tt.
* The drop is kept small because the sinks must stay saturated under a 0.29 V bus
* at ss_hot. At 63 mV the folding sinks there lowered f0 by 5 % and raised Q by 10 %.
* The reference runs at half a unit from two PMOS quarters. One works at the loads'
* drain voltage through a cascode at vcp, the other at a large drain voltage like
* the tails, so the NMOS unit sits between a load unit and a tail unit. Both errors
* reach the output bus in proportion to the code, so they cancel at every code.
xrnf vdd nfr vss sky130_fd_pr__res_high_po w=0.69 l=55.5
xnf nfc ib nfr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc nb vcp nfc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; near the load cascode's density at F = 255
xnfb nb ib nfr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnd nb nb nr vss sky130_fd_pr__nfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; reference diode, 60 um2
xrnd nr vss vss sky130_fd_pr__res_high_po w=0.69 l=16.45 ; 1 % over two units, evens the share between ss_hot and the cold corners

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
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=43.0 ; trimmed for G_u at tt, f0 near 1.00 MHz at the 1 MHz code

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

* BUS SINKS
* Each bus carries its share of the signal. The upper four bits steer 15 units of
* I_b/16 (1.25 uA) between the output and dump buses of a side, and one more unit
* and a 1.25 uA floor sit on every bus, so the output bus sinks floor(N/16)+1 units
* and the dump bus 16-floor(N/16), on top of the floor. The sum does not change with
* the code. The fixed sinks carry the output bus alone at the low codes, where their
* mismatch is not divided, so the two on the output buses have 14 times the gate area
* of a 2.5 uA unit and a resistor of twice the width. At L = 16 they fall in another
* model bin than the unit, so W is trimmed for 2.5 uA at tt. The dump-bus pair stays
* at unit size, because its mismatch never reaches an output.
xsfp busp nb ssfp vss sky130_fd_pr__nfet_01v8_lvt w=25.5 l=16 ad=7.4 as=7.4 pd=52.08 ps=52.08 ; floor and one unit, 2.5 uA
xrsfp ssfp vss vss sky130_fd_pr__res_high_po w=1.38 l=60.8
xsfn busn nb ssfn vss sky130_fd_pr__nfet_01v8_lvt w=25.5 l=16 ad=7.4 as=7.4 pd=52.08 ps=52.08
xrsfn ssfn vss vss sky130_fd_pr__res_high_po w=1.38 l=60.8
xsfda dumpa nb ssfda vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=16.58 ps=16.58
xrsfda ssfda vss vss sky130_fd_pr__res_high_po w=0.69 l=30.4
xsfdb dumpb nb ssfdb vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=16.58 ps=16.58
xrsfdb ssfdb vss vss sky130_fd_pr__res_high_po w=0.69 l=30.4

* side a, output bus busn
xssa7 ssa7 nb rsa7 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 8 units
xrssa7 rsa7 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xsoa7 busn b7 ssa7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsda7 dumpa bn7 ssa7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xssa6 ssa6 nb rsa6 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrssa6 rsa6 vss vss sky130_fd_pr__res_high_po w=0.69 l=16.3
xsoa6 busn b6 ssa6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsda6 dumpa bn6 ssa6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssa5 ssa5 nb rsa5 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrssa5 rsa5 vss vss sky130_fd_pr__res_high_po w=0.69 l=33.7
xsoa5 busn b5 ssa5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsda5 dumpa bn5 ssa5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssa4 ssa4 nb msa4 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; two in series, W=3.75 falls in a weaker model bin
xssa4l msa4 nb rsa4 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrssa4 rsa4 vss vss sky130_fd_pr__res_high_po w=0.69 l=68.6
xsoa4 busn b4 ssa4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsda4 dumpa bn4 ssa4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side b, output bus busp
xssb7 ssb7 nb rsb7 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 8 units
xrssb7 rsb7 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.6
xsob7 busp b7 ssb7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdb7 dumpb bn7 ssb7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xssb6 ssb6 nb rsb6 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrssb6 rsb6 vss vss sky130_fd_pr__res_high_po w=0.69 l=16.3
xsob6 busp b6 ssb6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdb6 dumpb bn6 ssb6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssb5 ssb5 nb rsb5 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrssb5 rsb5 vss vss sky130_fd_pr__res_high_po w=0.69 l=33.7
xsob5 busp b5 ssb5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdb5 dumpb bn5 ssb5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssb4 ssb4 nb msb4 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; two in series, W=3.75 falls in a weaker model bin
xssb4l msb4 nb rsb4 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrssb4 rsb4 vss vss sky130_fd_pr__res_high_po w=0.69 l=68.6
xsob4 busp b4 ssb4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdb4 dumpb bn4 ssb4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REGULATED CASCODES
* One booster each, at 2.6 uA. Its Vgs sets the bus voltage, and so the drain voltage of
* the folding sinks. At W = 30 L = 0.5 the bus sat at 0.42 V at tt and 0.38 V at ss_hot,
* where a wider booster left the sinks near the edge of saturation, raised the excess
* phase and with it Q when hot. The boosters now keep that W/L at twice the area, because
* the Vgs mismatch between the output-bus and dump-bus boosters drives ladder current
* that the code does not divide (13 nA per mV at F = 1). The bus sits 14 mV lower at tt.
* The output-bus MIMs are reached through 200 kOhm, which puts a zero near 2.7 MHz into
* those booster loops and lets the booster output move ahead of its MIM after an overload.
* With the MIM on the booster output itself, the extracted transconductor at ff_cold gave
* Q near 10 at F = 255 and a limit cycle after a kick. The dump-bus MIMs stay direct,
* because a resistor there lowers the high-pass passband gain and does not help recovery.
* A small MIM also sits straight on each output-bus booster output. At F = 0 no ladder
* leg loads the output bus and its cascode carries only 2.5 uA, so the bus pole is low,
* and without that capacitor the loop crossed near 110 MHz with 43 degrees. The
* capacitor brings the crossover down to about 40 MHz and leaves the 2.7 MHz zero alone.
xcp outp bg busp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbp bo busp vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58 ; Vgs near 0.40 V at 2.6 uA
xlbp bo pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2.6 uA, low gm/Id and light drain
xcbp mbo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 300 fF
xrzp bo mbo vss sky130_fd_pr__res_high_po w=0.35 l=196 ; 200 kOhm at tt
xcdp bo vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF

xcn outn gn busn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbn gn busn vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58
xlbn gn pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2.6 uA
xcbn mgn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrzn gn mgn vss sky130_fd_pr__res_high_po w=0.35 l=196
xcdn gn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xcda vdd gda dumpa vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbda gda dumpa vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58
xlbda gda pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2.6 uA
xcbda gda vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xcdb vdd dbg dumpb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, 0.1 V Vds
xbdb dbo dumpb vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58
xlbdb dbo pbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2.6 uA
xcbdb dbo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* OVERLOAD SHUNTS
* When the ladder pushes more current into a bus than its cascode carries, the cascode
* cuts off and its booster output falls to VSS. The 3 uA load then needs about 80 ns to
* bring it back to the cascode's threshold, close to half a period at F = 255, and the
* filter went into a limit cycle. Each booster output is therefore watched by a small
* sense device, which hands a 1 uA source over to a diode as the booster output falls
* from about 0.76 V to 0.59 V (tt). The diode is mirrored onto the bus as a shunt to VSS
* and back onto the booster output as a pull-up, so the bus stays regulated through the
* overload. At rest the booster outputs sit at 1.0 to 1.3 V, the diodes near or below
* 0.1 V, and every shunt carries under 1 nA, so the block adds no noise.
* With the bias that follows the code only Gm1 and Gm2 still cut off in the kick, and
* the kick recovers as fast without the block. It stays because the output-bus booster
* loops lost 3 to 7 degrees at F = 0 without its capacitance on the booster outputs.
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
* One fixed unit of 1.25 uA on each output and the same four groups as the sinks,
* switched in series by the upper bits, so the load follows the output bus's share.
* The floor comes from the CMFB. The fixed loads are long for the same reason as
* the fixed sinks, and at L = 10 W is trimmed for 1.25 uA at tt.
* An off switch sits at Vgs = 0, because the idle load pulls its source up to VDD.
* The switches are pfet_01v8 for that reason. As lvt devices they leaked 90 to
* 240 nA each at ff and 125 C, which the load passed on to the output, and the
* output common mode rose by up to 66 mV. At L = 0.3 they leak about 10 pA there,
* and at L = 0.15 about 100 nA. Keep the switches small, because capacitance on
* cp and cn raises Q at the top codes. At L = 0.5 and the same on drop the
* switches raised Q at F = 255 from 2.72 to 2.89 at tt.
xrlfp vdd lfp vss sky130_fd_pr__res_high_po w=0.69 l=217.6
xlfp cp ib lfp vdd sky130_fd_pr__pfet_01v8_lvt w=21.5 l=10 ad=6.235 as=6.235 pd=44.08 ps=44.08 ; 1.25 uA
xrlfn vdd lfn vss sky130_fd_pr__res_high_po w=0.69 l=217.6
xlfn cn ib lfn vdd sky130_fd_pr__pfet_01v8_lvt w=21.5 l=10 ad=6.235 as=6.235 pd=44.08 ps=44.08
xrlp7 vdd rlp7 vss sky130_fd_pr__res_high_po w=0.69 l=27.2
xlp7 dlp7 ib rlp7 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlsp7 cp bn7 dlp7 vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.3 ad=5.568 as=5.568 pd=38.98 ps=38.98 ; 2.4 um per unit
xrlp6 vdd rlp6 vss sky130_fd_pr__res_high_po w=0.69 l=55.5
xlp6 dlp6 ib rlp6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlsp6 cp bn6 dlp6 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78
xrlp5 vdd rlp5 vss sky130_fd_pr__res_high_po w=0.69 l=112.1
xlp5 dlp5 ib rlp5 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlsp5 cp bn5 dlp5 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18
xrlp4 vdd rlp4 vss sky130_fd_pr__res_high_po w=0.69 l=225.4
xlp4u mlp4 ib rlp4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; two in series, W=5 is another model bin
xlp4 dlp4 ib mlp4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlsp4 cp bn4 dlp4 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
xrln7 vdd rln7 vss sky130_fd_pr__res_high_po w=0.69 l=27.2
xln7 dln7 ib rln7 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlsn7 cn bn7 dln7 vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.3 ad=5.568 as=5.568 pd=38.98 ps=38.98 ; 2.4 um per unit
xrln6 vdd rln6 vss sky130_fd_pr__res_high_po w=0.69 l=55.5
xln6 dln6 ib rln6 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlsn6 cn bn6 dln6 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.3 ad=2.784 as=2.784 pd=19.78 ps=19.78
xrln5 vdd rln5 vss sky130_fd_pr__res_high_po w=0.69 l=112.1
xln5 dln5 ib rln5 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlsn5 cn bn5 dln5 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18
xrln4 vdd rln4 vss sky130_fd_pr__res_high_po w=0.69 l=225.4
xln4u mln4 ib rln4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; two in series, W=5 is another model bin
xln4 dln4 ib mln4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlsn4 cn bn4 dln4 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
xclp outp vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; 0.25 V Vds at ss_hot and F = 0, its least
xcln outn vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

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
xta sa cmfast ta vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA
xsap busp senp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.63 uA each unit
xsan busn senp sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsar1 dumpa vcm sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsar2 dumpb vcm sa vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

xrtb vdd tb vss sky130_fd_pr__res_high_po w=0.69 l=110.4
xtb sb cmfast tb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA
xsbp busp senn sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbn busn senn sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbr1 dumpa vcm sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsbr2 dumpb vcm sb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ONE-NODE CMFB
* The integrators correct through one node that sets a 1.25 uA share on both loads,
* so the sense pair's mismatch moves the common mode only. The high-pass copies keep
* the bus-steering path above, which their fast loop needs. Each copy ties the gate
* of the path it does not use to VDD. The sense side is mirrored up twice, which
* gives about 10 uS on each output from a 1.25 uA tail. The sense gates load only the
* detector outputs, so the pair is large, and its offset moves the common mode by
* about 3.5 mV rms. The NMOS mirror uses one model bin for both sides. With the 4 um
* diode in another bin than the 8 um output, the ratio came out 2.46 instead of 2
* and the common mode sat 24 mV high at the low codes. The share devices have four
* times the area of a load unit, because their mismatch is not divided at the low
* codes. cmp then carries the second pole of the band-pass and low-pass loops,
* which keep about 75 degrees at tt.
xrts vdd ts vss sky130_fd_pr__res_high_po w=0.35 l=110.4
xts sc cmslow ts vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.25 uA
xscp cmd senp sc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xscn cmd senn sc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xscr1 cmr vcm sc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xscr2 cmr vcm sc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcmd cmd cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmr cmr cmr vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the reference drains as the sense drains
xcmm cmp cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice the sense side
xrcmp vdd rcmp vss sky130_fd_pr__res_high_po w=0.69 l=217.6
xcmpd cmp cmp rcmp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrcsp vdd rcsp vss sky130_fd_pr__res_high_po w=0.69 l=217.6
xcsp cp cmp rcsp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1.25 uA into each load
xrcsn vdd rcsn vss sky130_fd_pr__res_high_po w=0.69 l=217.6
xcsn cn cmp rcsn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
