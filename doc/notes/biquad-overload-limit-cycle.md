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
This reading rests on the booster outputs and buses seen in the cycles that remain at Q codes 30 and 255 (below)
and on the fix ending the cycle at the Q = 2 code. The unfixed circuit was not traced node by node.

A fold-node clamp (DR-12) and a coarse common-mode path on the load gates (DR-13) do not serve, for the reasons
given in the architecture's section on overload and recovery.

## Fix

Each bus gets a shunt to VSS that is switched on by its own booster output. A minimum sense device watches the
booster output. While the booster output is above about 0.7 V, the sense device takes a 1 uA source mirrored
from the booster bias, and the diode under it stays below 30 mV. Once the booster output falls, the current
goes into the diode, which is mirrored onto the bus as a shunt (16 times the diode) and, through a PMOS mirror,
back onto the booster output as a pull-up (16 times the diode). The shunt takes the excess ladder current and
keeps the bus regulated, and the pull-up holds the booster output near the cascode's threshold, so the cascode
turns on as soon as the overload ends.

At rest the booster outputs sit at 1.0 to 1.3 V over the corners and the diodes at 5 to 29 mV, highest at
ss_hot. There a shunt of Gm4 carries 0.1 nA with 2 nS of transconductance (operating point of the kick bench at
F = 255), against about 6 uA and 50 uS on the bus, so the shunts add no noise or load in normal operation.
During the tt kick at F = 255 the largest shunt current in Gm2, Gm4 and Gm5 is 20 uA (Gm5) and the largest
pull-up current 6.6 uA, and at ff_cold 10 uA and 3.4 uA. At ss_hot none of them passes 0.1 nA during the kick,
because the filter recovers there without the shunts. These currents come from the same decks run with the
device currents saved, outside the sign-off flow.

The sizes were set for the earlier W = 180 um boosters. With W = 30 um the booster outputs at rest stay well
above the 0.7 V trip at every corner, so the sizes were kept.

Devices added to khn_ota, seven for each of the four buses, 28 for each transconductor and 140 in the macro:

| Device (bus p; n, da and db alike) | Type | W / L (um) | Role |
|---|---|---|---|
| xlsp, xlsn, xlsda, xlsdb | pfet_01v8_lvt | 2 / 5 | 1 uA source from pbb |
| xtsp, xtsn, xtsda, xtsdb | nfet_01v8 | 0.42 / 0.5 | sense, gate on the booster output |
| xdsp, xdsn, xdsda, xdsdb | nfet_01v8 | 0.42 / 0.5 | diode |
| xshp, xshn, xshda, xshdb | nfet_01v8 | 6.72 / 0.5 | shunt from the bus to VSS |
| xmp, xmn, xmda, xmdb | nfet_01v8 | 0.84 / 0.5 | mirror into the PMOS diode |
| xpmp, xpmn, xpmda, xpmdb | pfet_01v8 | 0.5 / 0.5 | PMOS diode |
| xpup, xpun, xpuda, xpudb | pfet_01v8 | 4 / 0.5 | pull-up on the booster output |

The sense gates sit on the booster outputs bo, gn, gda and dbo, and the shunt drains on busp, busn, dumpa and
dumpb. The layout must draw all 28 devices in each transconductor.

## Attempts

- Shunts at 16 times the diode with a 1 uA source, as above. Kept. Figures under Results.
- Shunts at 32 times the diode (W = 13.44 um), to take more excess current at the low Q codes. At ff_cold and
  F = 255, Q code 38 recovered in 5.6 us and Q code 30 in 9.7 us, while Q codes 16 and 255 still cycled
  (803 and 484 mV late swing), and tt at F = 255 and the Q = 2 code slowed from 1.66 to 2.11 us. Not kept,
  because it did not widen the listed Q range enough to cover Q code 30 and doubled the shunt's drain on the bus.
  From `signoff sim ... kick --corner C --at fcode=255 --at qcode=N --samples 0` on a modified copy of the
  netlist.
- Sources of 2 uA (W = 4 um) with the shunts at 16 times the diode, which doubles both the shunt and the
  pull-up. At ff_cold and F = 255, Q code 30 still swung by 8.3 mV at the end of the record (12.6 us), Q codes
  16 and 255 cycled (549 and 487 mV), and tt at F = 255 read 1.70 us. Not kept, because it did no better than
  the first and adds 20 uA of supply current. Same commands, modified copy.
- Shunts at 64 times the diode (W = 26.88 um) with the 1 uA source. At ff_cold and F = 255, Q codes 16, 30
  and 255 cycled harder than with the first (921, 830 and 657 mV late swing). Not kept. Same commands,
  modified copy. A wider shunt alone therefore does not end the cycles outside the listed Q codes, and we
  stopped there.

## Results

Schematic netlists, Q = 2 code (62), from
`signoff sim signoff/khn_biquad.toml kick --corner C --at fcode=F --at qcode=62 --samples 0` and the same for
wake. Recovery is from the end of the kick, and late swing is the largest peak-to-peak swing of any output in
the last 4 us of the record.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| kick recovery, F = 167 (us) | 1.43 | 1.81 | 2.83 | 1.48 |
| kick recovery, F = 255 (us) | 1.66 | 1.56 | 2.61 | 2.68 |
| late swing, F = 167 (mV) | 0.0002 | 0.00004 | 0.0003 | 0.00002 |
| late swing, F = 255 (mV) | 0.0003 | 0.00004 | 0.0003 | 0.0007 |
| wake, F = 167 (us) | 4.44 | 3.86 | 5.45 | 4.92 |
| wake, F = 255 (us) | 4.13 | 3.70 | 5.43 | 4.63 |
| kick recovery, F = 6 (us) | 19.6 | 20.1 | 19.6 | 13.9 |
| wake, F = 6 (us) | 25.2 | 37.7 | 32.1 | 17.5 |

At F = 6 the record was lengthened (`--at trec=50u` for kick, `--at tstop=60u` for wake). These figures are
for the datasheet and are held to no limit, because a healthy Q = 2 filter near 110 kHz needs about 27 us to
settle to 1 % (DR-16).

Normal operation, from the same `signoff sim` commands (F = 55 and Q code 62 where the bench takes codes) on
the circuit with and without the shunts:

| Bench and figure | Corner | without shunts | with shunts |
|---|---|---|---|
| resp, f0 at F = 55 | tt | 1.0107 MHz | 1.0108 MHz |
| resp, Q at F = 55 | tt | 1.998 | 1.996 |
| thd, LP THD at 100 mVpp, 100 kHz | tt | -76.4 dBc | -76.4 dBc |
| noise, LP noise from 1 kHz to 10 MHz | tt | 372.6 uV rms | 372.5 uV rms |
| noise, LP noise from 1 kHz to 10 MHz | ss_hot | 446.0 uV rms | 445.9 uV rms |
| resp, f0 and Q at F = 55 | ss_hot | 0.7212 MHz, 2.360 | 0.7212 MHz, 2.359 |
| cmloop, bus_pm | tt | 57.92 deg | 57.91 deg |
| cmloop, bus_pm | ff_cold | 52.25 deg | 52.30 deg |
| cmloop, bus_pm with pins unloaded | ff_cold | 51.66 deg | 51.53 deg |
| cmloop, pm_hp | tt | 78.04 deg | 77.88 deg |
| wake at F = 55 | ss_hot | 5.87 us | 5.84 us |
| power | tt | 0.875 mW | 0.909 mW |
| pd, power-down current | ff_cold at 125 C | 0.42 uA | 0.99 uA |

The 34 uW of added power is the 1 uA sense current of each of the 20 buses. The power-down current rises by
the leakage of the added devices and stays far below its 10 uA row.

## Q codes at F = 255, ff_cold

The kick at F = 255 and ff_cold was run with the Q word set by `--at fcode=255 --at qcode=N`. We ran every Q
code from 38 to 140, every code from 176 to 186, and a sample elsewhere (147 codes in all). A code "cycles" when
the outputs still swing by hundreds of millivolts at the end of the 16 us record.

| Q codes | Result |
|---|---|
| 1, 16, 30, 34, 38 | cycle (443 to 745 mV late swing) |
| 36 | recovers, 3.97 us |
| 39 to 41 | recover, 3.69 to 6.40 us |
| 42 to 184, except 118 | every code run recovers, 1.17 to 4.80 us, late swing below 0.001 mV |
| 118 | cycles (342 mV late swing) |
| 185 | cycles (553 mV) |
| 186 to 213, sampled | recover |
| 220, 235, 245, 250, 255 | cycle (484 to 533 mV) |
| 227, 230, 240 | recover |

Codes 118 and 185 are isolated. Both were run again with other kick widths (`--at twidth=W`). Q code 185
recovered with 0.4 and 0.6 us, and Q code 118 cycled with 0.4 us but recovered with 0.6 us (6.27 us). The
limit cycle therefore still exists beside the settled state at these codes, and whether a given kick ends in
it depends on the kick. At the Q = 2 code the kick was also run with widths of 0.3, 0.4, 0.6, 0.7, 1 and 2 us at
ff_cold and F = 255, and with 0.3, 0.7, 1 and 2 us at tt and F = 255 and at ff_cold and F = 167. Every one
recovered, in 1.36 to 1.99 us. Q codes 42 and 180 recovered with widths of 0.3, 0.7 and 1 us as well (2.91 to
5.17 us and 1.11 to 1.57 us).

The kick rows at F = 255 and ff_cold hold Q codes 42 and 180, which leaves a few codes of margin to the
cycling codes 38 and 185 below and above. Q code 118 lies inside that span, so a datasheet list of 42 to 180
must leave it out, and its neighbours were run with the 0.5 us kick only.

With a 20 mV kick in place of 0.8 V (the kick deck of that run, edited and run outside the sign-off flow),
Q code 30 settles within about 2 us at F = 255 and ff_cold, so the cycles are large-signal. In the cycles at Q
codes 30 and 255, several booster outputs of Gm2 to Gm5 still fall to VSS while the shunts of those buses are
fully on (diode at 0.69 V), so the excess ladder current there is larger than the roughly 16 uA that a shunt
can take. A wider shunt or a larger source (the second to fourth attempts) did not cure it, so the capacity is
not the whole cause, and the rest is not understood yet.

## Run time

CPU time of one run (user time of `signoff sim`, one thread, one bench run):

| Runs | CPU |
|---|---|
| kick and wake at F = 167 and 255, Q = 2 code, every corner | 10 to 30 s |
| kick and wake at F = 6 with the longer records, every corner | 28 to 50 s |
| kick over the Q word at F = 255, ff_cold | 11 to 118 s, the longest where the outputs cycle |

Every run stays below 240 s.

## Status

Recovery and wake at F = 167 and 255 with the Q = 2 code are within 8 us at every corner, with no late swing,
on the schematic. The kick rows at F = 255 and ff_cold pass at Q codes 42 and 180. The limit cycle is not gone
at ff_cold and F = 255: it remains below Q code 39, at several codes above 213, and at the isolated codes 118
and 185, where it depends on the kick. Nothing here was run on an extracted layout or with mismatch.
