# Biquad: limit cycle after an overload and at wake-up

## Failure

After an 0.8 V differential kick of 0.5 us on a 100 mV DC input, the filter stayed in a limit cycle at the
upper frequency codes instead of settling, and at the same codes it did not settle after power-down was
released (design review, DR-10). The small-signal loops are sound at these codes, so the fault is large-signal.

We first ran the kick and wake benches on the circuit with the boosters at W = 30 um and the Q = 2 code at 62,
without any change for overload. Schematic netlists, each from
`signoff sim signoff/khn_biquad.toml BENCH --corner C --at fcode=F --at qcode=62 --samples 0`:

| Bench | Corner | F | Result |
|---|---|---|---|
| kick | tt | 167 | recovers in 1.41 us |
| kick | tt | 255 | cycles for 10 us (LP 0.90 Vpp, HP common mode 0.56 Vpp), then settles, 11.0 us |
| wake | tt | 255 | never settles in 21 us (LP 0.86 Vpp, HP common mode 0.41 Vpp, period 0.32 us) |
| kick | ff_cold | 255 | never settles in 16 us (LP 1.09 Vpp, HP common mode 1.36 Vpp, period 0.65 us) |

The lighter boosters made F = 167 recover at tt, but not F = 255.

## Cause

Every transconductor is class A at its output. The output cascode carries 5 uA, while the ladder delivers
up to α times the 20 uA fold-node swing into its bus. Once the ladder pushes more into a bus than the cascode
carries, the cascode cuts off, the bus rises, and its booster output falls to VSS. When the overload reverses,
the 3 uA booster load must recharge about 300 fF of booster capacitance to the cascode's threshold, which
takes about 80 ns, close to half a period at F = 255. The cascode therefore comes back late in every cycle,
and the common-mode loop, which steers through the same buses, loses the output common mode at the same time.
This reading rests on the booster outputs and buses seen in the cycles that remained at Q codes 30 and 255 with
the first attempt below, and on the fix ending the cycle at the Q = 2 code. The unfixed circuit was not traced node by node.

A fold-node clamp (DR-12) and a coarse common-mode path on the load gates (DR-13) do not serve, for the reasons
given in the architecture's section on overload and recovery.

## Fix

Each bus gets a shunt to VSS that is switched on by its own booster output. A small sense device (W = 0.42 um,
L = 2 um) watches the booster output and takes a 1 uA source mirrored from the booster bias. As the booster
output falls from about 0.76 V to 0.59 V (tt), the current moves into a diode under the sense device. The
diode is mirrored onto the bus as a shunt (16 times the diode) and, through a PMOS mirror, back onto the
booster output as a pull-up (16 times the diode). The shunt takes the excess ladder current and keeps the bus
regulated, and the pull-up holds the booster output near the cascode's threshold, so the cascode turns on as
soon as the overload ends. The hand-over points come from a DC sweep of the sense device and diode alone with an
ideal 1 uA source (the current into the diode passes 1 % at 0.76 V and 90 % at 0.59 V at tt, and 0.78 V and
0.56 V at ss_hot).

At rest the booster outputs sit at 1.0 to 1.3 V over the corners and the diodes at 18 to 104 mV, highest at
ss_hot. There a shunt of Gm4 carries 0.42 nA with 8.5 nS of transconductance (operating point of the kick bench
at F = 255), against about 6 uA and 50 uS on the bus, so the shunts add no noise or load in normal operation.
During the kick at F = 255 the largest shunt current in Gm2, Gm4 and Gm5 is 18 uA at tt and 11 uA at ff_cold,
and the largest pull-up current 8.5 uA and 3.4 uA. These currents come from the same decks run with the
device currents saved, outside the sign-off flow.

Devices added to khn_ota, seven for each of the four buses, 28 for each transconductor and 140 in the macro:

| Device (bus p; n, da and db alike) | Type | W / L (um) | Role |
|---|---|---|---|
| xlsp, xlsn, xlsda, xlsdb | pfet_01v8_lvt | 2 / 5 | 1 uA source from pbb |
| xtsp, xtsn, xtsda, xtsdb | nfet_01v8 | 0.42 / 2 | sense, gate on the booster output |
| xdsp, xdsn, xdsda, xdsdb | nfet_01v8 | 0.42 / 0.5 | diode |
| xshp, xshn, xshda, xshdb | nfet_01v8 | 6.72 / 0.5 | shunt from the bus to VSS |
| xmp, xmn, xmda, xmdb | nfet_01v8 | 0.84 / 0.5 | mirror into the PMOS diode |
| xpmp, xpmn, xpmda, xpmdb | pfet_01v8 | 0.5 / 0.5 | PMOS diode |
| xpup, xpun, xpuda, xpudb | pfet_01v8 | 4 / 0.5 | pull-up on the booster output |

The sense gates sit on the booster outputs bo, gn, gda and dbo, and the shunt drains on busp, busn, dumpa and
dumpb. The layout must draw all 28 devices in each transconductor.

## Attempts

Each attempt was run with `signoff sim signoff/khn_biquad.toml kick --corner C --at fcode=F --at qcode=N
--samples 0` on the schematic, the later ones on a modified copy of the netlist.

- Sense devices at L = 0.5 um (the block as first sized for the W = 180 um boosters). The Q = 2 code recovered
  at every corner (1.43 to 2.83 us at F = 167 and 255) and woke within 5.5 us. Over the Q word at F = 255 and
  ff_cold, 147 codes run, it still cycled at Q codes 1, 16, 30, 34, 38, 118, 185, 220, 235, 245, 250 and 255. Codes
  118 and 185 cycled or recovered depending on the kick width. Not kept, because the next attempts found a
  wider span.
- Shunts at 32 times the diode (W = 13.44 um), sense at L = 0.5 um. At ff_cold and F = 255, Q code 38 recovered
  in 5.6 us and Q code 30 in 9.7 us, while Q codes 16 and 255 still cycled (803 and 484 mV late swing), and tt
  at F = 255 and the Q = 2 code slowed from 1.66 to 2.11 us. Not kept.
- Sources of 2 uA (W = 4 um), sense at L = 0.5 um, which doubles both the shunt and the pull-up. At ff_cold and
  F = 255, Q code 30 still swung by 8.3 mV at the end of the record, Q codes 16 and 255 cycled (549 and
  487 mV), and tt at F = 255 read 1.70 us. Not kept, because it did no better and adds 20 uA of supply current.
- Shunts at 64 times the diode (W = 26.88 um), sense at L = 0.5 um. Q codes 16, 30 and 255 cycled harder than
  with the first (921, 830 and 657 mV). Not kept. A wider shunt alone does not end the cycles.
- Sense at L = 1 um. Q code 118 recovered only after 10.8 us, and Q codes 30 and 255 cycled (583 and 473 mV).
  Not kept.
- Sense at L = 2 um, which starts the hand-over about 50 mV earlier and spreads it over a wider range of the
  booster output. Q codes 30, 38, 118, 185, 220 and 235 recovered at ff_cold and F = 255, and the figures below
  held. Kept.

## Results

Schematic netlists, Q = 2 code (62), from
`signoff sim signoff/khn_biquad.toml kick --corner C --at fcode=F --at qcode=62 --samples 0` and the same for
wake. Recovery is from the end of the kick, and late swing is the largest peak-to-peak swing of any output in
the last 4 us of the record.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| kick recovery, F = 167 (us) | 1.38 | 1.81 | 2.83 | 2.34 |
| kick recovery, F = 255 (us) | 1.97 | 1.56 | 2.61 | 2.37 |
| late swing, F = 167 (mV) | 0.0001 | 0.00004 | 0.0003 | 0.0006 |
| late swing, F = 255 (mV) | 0.0002 | 0.00004 | 0.0002 | 0.0002 |
| wake, F = 167 (us) | 4.44 | 3.85 | 5.45 | 4.92 |
| wake, F = 255 (us) | 4.12 | 3.69 | 5.43 | 4.64 |
| kick recovery, F = 6 (us) | 19.4 | 20.1 | 19.6 | 13.8 |
| wake, F = 6 (us) | 25.2 | 37.7 | 32.1 | 17.5 |

At F = 6 the record was lengthened (`--at trec=50u` for kick, `--at tstop=60u` for wake). These figures are
for the datasheet and are held to no limit, because a healthy Q = 2 filter near 110 kHz needs about 27 us to
settle to 1 % (DR-16).

The kick with the Q = 2 code was also run with widths of 0.3, 0.7, 1 and 2 us (`--at twidth=W`) at ff_cold and
F = 255, and with 0.3 and 1 us at tt and F = 255. Every one recovered, in 1.69 to 2.05 us.

Normal operation, from the same `signoff sim` commands (F = 55 and Q code 62 where the bench takes codes) on
the circuit with and without the shunts:

| Bench and figure | Corner | without shunts | with shunts |
|---|---|---|---|
| resp, f0 at F = 55 | tt | 1.0107 MHz | 1.0109 MHz |
| resp, Q at F = 55 | tt | 1.998 | 1.993 |
| resp, f0 and Q at F = 55 | ss_hot | 0.7212 MHz, 2.360 | 0.7212 MHz, 2.358 |
| thd, LP THD at 100 mVpp, 100 kHz | tt | -76.4 dBc | -76.4 dBc |
| noise, LP noise from 1 kHz to 10 MHz | tt | 372.6 uV rms | 372.3 uV rms |
| noise, LP noise from 1 kHz to 10 MHz | ss_hot | 446.0 uV rms | 445.8 uV rms |
| cmloop, bus_pm | tt | 57.92 deg | 58.09 deg |
| cmloop, bus_pm | ff_cold | 52.25 deg | 52.55 deg |
| cmloop, bus_pm with pins unloaded | ff_cold | 51.66 deg | 51.58 deg |
| cmloop, pm_hp | tt | 78.04 deg | 77.86 deg |
| wake at F = 55 | ss_hot | 5.87 us | 5.83 us |
| power | tt | 0.875 mW | 0.909 mW |
| pd, power-down current | ff_cold at 125 C | 0.42 uA | 0.99 uA |

The 34 uW of added power is the 1 uA sense current of each of the 20 buses. The power-down current rises by
the leakage of the added devices and stays far below its 10 uA row. Q at the 1 MHz code falls by 0.25 % at tt.

## Q codes at F = 255, ff_cold

The kick at F = 255 and ff_cold was run with the Q word set by `--at fcode=255 --at qcode=N` on the kept
circuit, at 91 codes from 1 to 250 (every code from 36 to 59, and every 5 to 10 codes above).

| Q codes | Result with the 0.5 us kick |
|---|---|
| 1, 16, 20, 24, 28, 32, 34 | cycle (about 480 to 710 mV late swing) |
| 30 | recovers, 6.44 us |
| 36 to 240, every code run | recover, the listed span 40 to 210 in 1.19 to 4.77 us |
| 245, 250 | cycle (about 500 mV) |

With other kick widths (`--at twidth=W`), Q code 40 recovered with 0.3, 0.4, 0.7, 1 and 2 us (4.0 to 5.6 us),
Q code 118 with 0.3 to 1 us, and Q codes 180, 200 and 210 with 1 and 2 us. Q code 230 cycled with a 1 us kick
and Q code 220 with a 1 us kick, while both recovered with the others. The limit cycle therefore still exists
beside the settled state near the top of the word, and whether a kick ends in it depends on the kick.

The datasheet lists Q codes 40 to 210 at F = 255, and the kick rows at ff_cold hold both ends. The codes in
between were sampled, not all run, and only with the 0.5 us kick unless named above. With the first attempt a
20 mV kick at Q code 30 settled within about 2 us, so the remaining cycles are large-signal.

## Run time

CPU time of one run (user time of `signoff sim`, one thread, one bench run):

| Runs | CPU |
|---|---|
| kick and wake at F = 167 and 255, Q = 2 code, every corner | 9 to 23 s |
| kick and wake at F = 6 with the longer records, every corner | 21 to 40 s |
| kick over the Q word at F = 255, ff_cold | 12 to 118 s, the longest where the outputs cycle |

Every run stays below 240 s.

## Status

Recovery and wake at F = 167 and 255 with the Q = 2 code are within 8 us at every corner, with no late swing,
on the schematic. The kick rows at F = 255 and ff_cold pass at both ends of the listed Q codes. The limit cycle
is not gone at ff_cold and F = 255: it remains below the listed Q codes and above them. Nothing here was run on
an extracted layout or with mismatch.
