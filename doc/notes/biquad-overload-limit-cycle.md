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

The datasheet then listed Q codes 40 to 210 at F = 255, and the kick rows at ff_cold held both ends (see the Q-code scan on the extracted transconductor below). The codes in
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

## Extracted transconductor

With the layout of khn_ota simulated from its extraction, the kick at ff_cold, F = 255 and the Q = 2 code
ended in a limit cycle (682 mV late swing, no recovery in 16 us), and so did Q codes 40 and 210 and the wake
bench at the same point. The schematic recovers there in 2.4 us. Every other corner and F = 167 recovered.

### Trace

We saved the booster outputs, buses, fold nodes and shunt diodes of all five transconductors in a copy of the
deck that `signoff sim signoff/khn_biquad.toml kick --corner ff_cold --at fcode=255 --at qcode=62 --samples 0`
writes, and ran it with `ngspice -b` on the reduced extracted netlist and on the schematic.

- In the cycle (period about 0.36 us) the booster outputs of Gm3 (all four buses), Gm2 (busn and dumpa), and
  Gm4 and Gm5 (both output buses) fall to VSS in every period. Their buses swing between 0.02 and 0.65 V against
  0.44 V at rest, and the fold nodes between 0.05 and 1.0 V. Gm1 stays regulated.
- Each shunt diode reaches 0.69 V, where the shunt takes 12.9 uA and the pull-up gives only 3.6 uA at ff_cold
  (DC check of the block alone with the booster output at 0.1 V, 17.9 and 6.3 uA at tt), so the pull-up cannot
  hold the booster output against the booster while the bus is high.
- When the ladder current reverses, the booster output is still near VSS and climbs at about 12 mV/ns. The
  shunt stays on for another 60 to 80 ns and drags its bus to 0.09 V and the fold node to 0.07 V. The cascode
  then turns on with a large Vgs and recharges the bus from the output node, which kicks the filter again.
- On the schematic the same shunt of Gm4 fires once for about 50 ns, and every output settles within 1.2 us of
  the end of the kick.

The wiring capacitance of the reduced netlist was then removed from one group of nets at a time, in the same
scratch copy. Recovery is the last time any output is more than 2 mV from its final value, counted from the
end of the kick, and the swing is the largest peak-to-peak swing of a single-ended output in the last 4 us.

| Capacitance removed | fF | Result |
|---|---|---|
| none | 0 | cycles, 469 mV |
| all wiring | 2078 | recovers, 1.31 us |
| fold nodes f1, f2 | 140 | cycles, 636 mV |
| buses busp, busn, dumpa, dumpb | 513 | recovers, 3.65 us |
| output buses only | 260 | recovers, 8.05 us |
| dump buses only | 257 | recovers, 8.22 us |
| buses to the supplies only | 242 | recovers, 4.59 us |
| couplings of the buses only | 270 | recovers, 2.99 us |
| couplings between buses only | 39 | cycles, 465 mV |
| couplings of the buses to the ladder only | 87 | cycles, 561 mV |
| every bus capacitor scaled to 0.8 / 0.6 | 103 / 205 | cycles, 637 mV / recovers, 11.3 us |
| booster outputs | 239 | recovers, 9.06 us |
| shunt diodes and PMOS mirrors | 240 | cycles, 395 mV |
| outputs outp, outn | 92 | cycles, 580 mV |

No single coupling matters. The total capacitance on the buses does, and that on the booster outputs to a
lesser degree. The resp bench at the same point (`signoff sim signoff/khn_biquad.toml resp --corner ff_cold
--at fcode=255 --at qcode=62 --samples 0`, with `--schematic` for the schematic) shows why:

| Netlist | f0 (MHz) | Q | BP peak (dB) |
|---|---|---|---|
| schematic | 7.71 | 2.10 | 8.5 |
| extracted | 7.80 | 10.2 | 23.4 |
| extracted, no bus wiring | 7.21 | 2.72 | 13.3 |
| extracted, no booster-output wiring | 7.52 | 4.35 | 17.0 |
| extracted, no wiring | 7.79 | 2.42 | 7.9 |

### Cause

The bus wiring slows the output-bus booster loops, which at F = 255 carry the whole ladder and see the
filter's resonance through the cascode drain. At ff_cold that loop had 35.1 degrees of margin (13.0 with the
pins unloaded), the divided current lagged near the filter's pole, and Q at F = 255 rose from 2.1 to 10.2.
A kick then drives the booster outputs to VSS, and the late release of the shunts described above feeds the
ringing instead of ending it. This is the large-signal form of the excess phase in DR-6, on the drawn
transconductor.

### Attempts

Each was run on the scratch copy above, with the reduced extracted netlist edited, unless a command is named.
Q at F = 255 is from the resp deck at ff_cold run the same way.

1. Overload shunt sizes. Pull-ups at W = 16 (four times), shunts at 8 or 32 times the diode, both the wider
   shunt and pull-up, and sense devices at L = 4 and 8 um. Every one still cycled at ff_cold (479, 653, 843, 675,
   489 and 531 mV). Not kept, because the shunt cannot make up for a booster loop that is too slow.
2. Faster boosters. MIMs of 9 and 10 um on all four boosters recovered, but slowly (10.0 and 8.6 us, kick bench
   figures), and Q at F = 55 rose to 2.01 and 1.99 at tt and 2.40 and 2.39 at ss_hot. MIMs of 8 or 9 um on the
   output-bus boosters alone, with or without 10 um on the dump-bus boosters, brought Q at F = 255 to 1.7 to 2.4
   and still cycled (417 to 635 mV). Booster loads of 4.5 and 6 uA cycled (517 and 423 mV) and lowered f0 at
   F = 55 by 1.1 and 1.9 % at tt. Not kept.
3. A resistor in series with each booster MIM, which adds a zero to the booster loop and lets the booster output
   move ahead of its MIM after an overload. As ideal resistors, 15, 30, 60 and 100 kOhm gave Q at F = 255 of
   6.25, 4.70, 3.39 and 2.67, and the kick cycled, recovered in 9.49 us, 3.10 us and 2.85 us.
   - Drawn as res_high_po at 60 kOhm (w = 0.35 um, l = 59 um), `signoff sim signoff/khn_biquad.toml kick --corner C
     --at fcode=255 --at qcode=N --at trec=16u --samples 0` recovered at ff_cold in 3.41 us (Q code 62) and 1.28 us
     (210), but cycled at Q code 40 (572 mV) and at tt with Q code 62 (364 mV). Q at F = 255 read 3.72 at ff_cold
     and 3.98 at tt.
   - Lengths of 98, 147 and 196 um, set in that extracted netlist, gave Q at F = 255 of 2.90, 2.43 and 2.19 at
     ff_cold and 3.38, 2.98 and 2.76 at tt, and all three recovered at tt (Q code 62, 1.59 to 1.91 us) and at
     ff_cold (Q code 40, 2.06 to 2.72 us).
   - Drawn at l = 98 um (100 kOhm), the same `signoff sim` command cycled again at tt with Q code 62 (347 mV), now
     in the output-bus boosters of Gm4 and Gm5 alone, and the scratch copy cycled at ff_cold with Q code 40
     (578 mV). With l = 147 and 196 um set in that netlist, tt with Q code 62 recovered in 1.99 and 1.57 us, and
     l = 147 um recovered at ff_cold in 4.59 us (Q code 40) and 2.23 us (62).
   - Drawn at l = 147 um (150 kOhm at tt, ten segments, cell 133.3 x 189.3 um), with the same commands as the
     results below, every kick and wake case recovered (kick 1.11 to 7.03 us, the longest at ff_cold with Q code
     40, wake 3.84 to 5.62 us) and bus_pm at ff_cold rose to 54.1 degrees. DRC and LVS passed. But the response
     error at F = 55 rose from 0.51 to 1.16 dB at tt, from 0.79 to 1.29 dB at ss_cold and from 1.46 to 1.77 dB at
     ss_hot, because the high-pass gain at 10 times f0 falls as the resistor grows (tt, on the extracted
     netlist: 0.85, 1.03, 1.12 and 1.17 dB with 30, 60, 100 and 150 kOhm). Not kept, because it misses
     function_typ at tt.

### Fix

The resistor is kept on the output-bus boosters only. With the 150 kOhm cell of attempt 3, a resistor on the
output-bus MIMs alone (the dump-bus resistors set to 0.35 um in the netlist) gave a response error of 0.92 dB
at tt and recovered at tt with Q code 62 (2.08 us) and at ff_cold with Q codes 40, 62 and 210 (3.02, 6.65 and
1.05 us). On the dump-bus MIMs alone it gave 0.82 dB but cycled at both points (432 and 570 mV). Output-bus
resistors of 196 and 245 um brought ff_cold with Q code 62 to 4.25 and 4.39 us at 0.90 and 0.89 dB.

Each output-bus booster MIM (xcbp, xcbn) is now reached through a res_high_po of w = 0.35 um and l = 196 um
(xrzp, xrzn, about 200 kOhm at tt, 172 kOhm at ff_cold and 234 kOhm at ss_hot), which puts a zero near 2.7 MHz
into the output-bus booster loops. The dump-bus boosters are unchanged, and so are the shunts. Both resistors
sit in the booster row between their booster and MIM, bent into 14 segments, and the cell measures
133.3 x 187.9 um.

### Results

Extracted netlist of the drawn cell, `signoff sim signoff/khn_biquad.toml kick --corner C --at fcode=F --at
qcode=N --at trec=16u --samples 0` (trec=16u keeps the row at F = 6 from adding a second, 50 us run) and the
same for wake with `--at tstop=21u`. CPU is the user time of each command, which runs the bench once.

| Bench, F, Q code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| kick recovery, 167, 62 (us) | 1.23 | 1.73 | 2.71 | 1.44 |
| kick recovery, 255, 62 (us) | 1.50 | 1.54 | 2.47 | 6.24 |
| late swing, 167, 62 (mV) | 0.0005 | 0.00001 | 0.0001 | 0.0006 |
| late swing, 255, 62 (mV) | 0.0004 | 0.00001 | 0.0001 | 0.003 |
| kick recovery, 255, 40 and 210 (us) | | | | 2.13 and 1.04 |
| late swing, 255, 40 and 210 (mV) | | | | 0.001 and 0.0004 |
| wake, 167, 62 (us) | 4.46 | 3.96 | 5.51 | 4.88 |
| wake, 255, 62 (us) | 4.16 | 3.81 | 5.47 | 4.58 |
| CPU of each kick and wake run (s) | 21 to 25 | 17 to 25 | 20 to 25 | 20 to 33 |

Every kick and wake row at F = 167 and 255 is met at every corner, and the kick_q_range rows at both Q codes.
The kick at ff_cold, F = 255 and the Q = 2 code takes 6.24 us, so it has less than 2 us to spare, and the
outcome near this point changed with the wiring of each drawn version in attempt 3.

Normal operation on the same netlist, `signoff sim signoff/khn_biquad.toml resp --corner C --at fcode=55
--at qcode=62 --samples 0` and `signoff sim signoff/khn_biquad.toml cmloop --corner ff_cold --samples 0`. The
figures without the resistors come from the same commands on the drawn cell before them (ss_cold and ff_cold
from the note on the transconductor layout), and the noise from the noise deck at ss_hot run on both netlists.

| Figure | Corner | without the resistors | with them |
|---|---|---|---|
| f0 at F = 55 (MHz) | tt | 0.9872 | 0.9840 |
| Q at F = 55 | tt | 1.95 | 1.96 |
| response error at F = 55 (dB) | tt | 0.51 | 0.91 |
| f0 at F = 55 (MHz) | ss_hot | 0.7043 | 0.7033 |
| Q at F = 55 | ss_hot | 2.36 | 2.37 |
| response error at F = 55 (dB) | ss_hot | 1.46 | 1.68 |
| f0 at F = 55 (MHz) | ss_cold | 0.7755 | 0.7735 |
| Q at F = 55 | ss_cold | 2.02 | 2.03 |
| response error at F = 55 (dB) | ss_cold | 0.79 | 1.13 |
| f0 at F = 55 (MHz) | ff_cold | 1.2622 | 1.2541 |
| Q at F = 55 | ff_cold | 1.72 | 1.74 |
| response error at F = 55 (dB) | ff_cold | 1.52 | 1.55 |
| bus_pm (deg) | ff_cold | 35.1 | 50.6 |
| bus_pm with the pins unloaded (deg) | ff_cold | 13.0 | 50.7 |
| LP noise, 1 kHz to 10 MHz (uV rms) | ss_hot | 446.2 | 444.7 |
| Q at F = 167 | ss_hot | 2.65 | 2.58 |

f0 at the 1 MHz code falls by 0.3 % at tt and Q rises by 0.01. The response error, set by the high-pass gain at
10 times f0, rises by 0.4 dB at tt and stays within function_typ (1 dB) and function (2 dB). The output-bus booster
loops at F = 255 rise from 35.1 to 59.5 degrees (Gm5) and 62.8 (Gm4), and bus_pm now comes from the dump-bus loop
of Gm5 at F = 0, which did not change. At tt, ss_hot and ss_cold bus_pm reads 51.1, 51.1 and 54.0 degrees
(note on booster margin), so the row is met at every corner. The resp runs took 14 to 16 s of CPU each, and the cmloop command 438 s
for its two runs (the loaded and unloaded pins), about 220 s each. Q at F = 167 and the noise come from the
resp and noise decks at ss_hot of the earlier runs, rerun on the new netlist.

## Status

On the schematic, recovery and wake at F = 167 and 255 with the Q = 2 code are within 8 us at every corner,
and the limit cycle at ff_cold and F = 255 remains below and above the listed Q codes (Q codes at F = 255,
ff_cold, above).

On the extracted transconductor with the output-bus MIM resistors, every kick and wake row at F = 167 and 255
is met at every corner, and the kick at ff_cold and F = 255 at Q codes 40 and 210, after one run of each
(results above). The Q word was not swept again on the extracted netlist, the kick width was not varied, and
nothing here was run with mismatch. The recovery at ff_cold with the Q = 2 code (6.24 us) is the closest to its
limit.

In the clean-clone CI run of 270efaf, with the common-mode detectors added to the filter as well, every kick
and wake row at F = 167 and 255 is met at every corner: the kick with the Q = 2 code recovers in 1.7 to 2.5 us
(2.49 us at ff_cold and F = 255), with Q codes 40 and 210 at ff_cold in 6.36 and 1.87 us, and wake takes 4.2 to
5.9 us.

## Recovery at Q code 40, F = 255 and ff_cold

### Failure

The kick at ff_cold, F = 255 and Q code 40 recovers in 6.36 us with the committed degeneration resistor (xrs,
l = 45 um), but the figure moves in no order when the length is changed. An earlier scan of the length gave
3.91 to 16.0 us, with a limit cycle at 43.8 and 44.4 um. That scan changed the length in a netlist extracted from
the cell drawn at 43.7 um, so its wiring capacitances differ slightly from those of the cell drawn at 45 um. The length moves G_u and f0 by about 0.84 % per 1 %.

We repeated the scan on a scratch copy with the length set in both the schematic and the reduced extracted
netlist, `signoff sim signoff/khn_biquad.toml kick --corner ff_cold --samples 0 --at fcode=255 --at qcode=40
--at trec=16u -j 1` (30 to 50 s of CPU each). Extracted khn_ota, schematic khn_bias and khn_cmdet:

| xrs L (um) | 43.7 | 43.8 | 44.0 | 44.2 | 44.4 | 44.6 | 44.8 | 45 |
|---|---|---|---|---|---|---|---|---|
| recovery (us) | 4.51 | 2.91 | 6.69 | 3.78 | 6.71 | 4.76 | 4.02 | 6.36 |
| late swing (mV) | 0.002 | 0.001 | 0.003 | 0.001 | 0.003 | 0.002 | 0.002 | 0.003 |

None of these cycles to the end of the record, and from 43.7 to 44.8 um none matches the earlier scan. A run repeated
with the same command gives the same figure to four digits. The same deck run with `ngspice -b` and a longer
save list, with the HSPICE compatibility mode set as in the sign-off runs, recovers in 9.42 us at 44.4 um
instead of 6.71 us. Anything that perturbs the solver, such as the saved vectors or a 0.2 um step of one
resistor, therefore moves the end of the cycle by microseconds. The single figure of the kick_q_range row is
one sample of this spread.

### Trace

We saved the buses, booster outputs, fold nodes, shunt diodes, tails and common-mode nodes of all five
transconductors, together with hcm, bcm, lcm and vcmd, in a copy of the deck that the command above writes at
44.4 um, and compared it with the same copy at 44.2 um. Figures are for the window 3 to 8 us after the start of
the record (0.5 to 5.5 us after the kick) at 44.4 um.

- Right after the kick both lengths follow the same path. At 44.2 um the swing decays within 2 us of the kick,
  and at 44.4 um it stays near the same amplitude for another 6 us, then decays.
- In the cycle the low-pass output swings between −0.1 and 0.45 V differential with a period of 50 to 290 ns
  (median 210 ns, against about 160 ns for f0 in small signal). The high-pass common mode (hcm) falls from
  0.706 V at rest to 0.385 V, the band-pass output common mode from 0.700 to 0.63 V and the low-pass one from
  0.676 to 0.54 V.
- Gm1 stays regulated. Its booster outputs never fall below 1.07 V.
- Gm2 (LP feedback, code 128) has both overloaded booster outputs (gn and gda) below 0.3 V for 28 % of the time, busn
  between 0.15 and 0.62 V and dumpa down to 0.06 V against 0.445 V at rest, and its fold node f1 between 0.16 and
  0.95 V. Its shunt diodes on busn and dumpa reach 0.69 V.
- Gm3 (damping, Q code 40, so 84 % of its current goes to the dump buses) has the dump-bus booster outputs at VSS
  and its dump buses down to 0.11 V, with the fold nodes between 0.10 and 0.70 V.
- Gm4 and Gm5 (the integrators, the whole ladder on the output buses at F = 255) have both output-bus booster
  outputs at VSS for 10 to 14 % of the time and their output buses between 0.15 and 0.61 V.
- With hcm that low, the output cascodes of Gm1, Gm2 and Gm3 are left with less than 0.1 V between the high-pass
  output and their bus for about half of the time, so every transconductor on the high-pass node, and with it
  the damping of Gm3, loses its output resistance in every period. The low-pass output lpn, 50 mV below the low-
  pass common mode because of the 100 mV DC input, does the same to the busn cascode of Gm5 for 68 % of the time.
- With hcm 0.32 V below VCM the CMFB pairs of Gm1, Gm2 and Gm3 are fully steered, and 2.5 uA per
  transconductor cannot return the charge drawn from the outputs. We take this charge to come from the shunts
  that release late (described above under the extracted transconductor), but did not measure the currents.
- Once the cycle ends, the low-pass common mode returns with a time constant of about 0.4 us (3 pF on each
  output against the CMFB's 8 uS), which alone takes 1.5 to 2 us to reach the 1 mV band. Every recovery figure
  above is the length of the cycle plus this tail.

The block that leaves regulation is therefore every transconductor but Gm1, through its overload shunts and
boosters, and the high-pass common mode is where the effect of all of them adds up. An ideal current of up to
20 uA into each high-pass output below VCM − 0.1 V (a behavioural source in the scratch copy, not a circuit)
held hcm above 0.59 V and made the same trace at 44.4 um settle after 3.45 us instead of 5.41 us (without the
compatibility mode in both).

### Attempts

Each attempt was run on a scratch copy with the command above at the lengths named, and the Q = 2 code with
`--at fcode=F --at qcode=62` in place of the Q code.

1. High-pass common-mode clamp. A new block on the high-pass outputs compares hcm with a tap one divider unit
   below VCM (0.633 V at ff_cold) in a native pair on a sink unit of khn_bias. Twice the pair current meets a
   second sink unit, so the clamp carries only leakage above the threshold, and below it a PMOS mirror sources up
   to two sink units (7.8 uA at ff_cold) into each output. The clamp held hcm above 0.45 V in the cycle. Recovery
   was 4.97 us at 45 um, 6.99 us at 44.4 um, 5.81 us at 43.8 um, and 43.7 um stayed in a limit cycle to the end
   (673 mV late swing). With the output sources doubled (up to 15.6 uA), 43.7 um still cycled (647 mV). Not
   kept. Clamping the high-pass common mode alone does not end the cycle, because the overloaded boosters of
   Gm2 to Gm5 still come back late.
2. Booster output floors. An NMOS follower (nfet_01v8, 1 / 0.5 um) from VDD, gate on pbb, on each of the four
   booster outputs of every transconductor holds the output above about pbb less one threshold (pbb is 1.23 V at
   ff_cold, the booster outputs rest near 1.17 V), so the output has a short way back to the cascode's threshold. Set into the extracted netlist as well:

   | xrs L (um) | 43.7 | 43.8 | 44.0 | 44.2 | 44.4 | 44.6 | 44.8 | 45 |
   |---|---|---|---|---|---|---|---|---|
   | recovery (us) | 3.08 | 4.10 | 3.80 | 3.35 | 3.96 | 9.56 | 2.66 | 4.33 |

   The Q = 2 code recovered at F = 167 (1.92 us) but cycled at F = 255 (295 mV late swing). Drawn, with the
   drains on pdn so that the followers are off in power-down (203 devices, 133.3 x 190.3 um), the kick on its
   extracted netlist at 45 um cycled (89 mV). With lvt followers (a floor about 0.1 V higher) 44.6 um cycled (166 mV), and with the floors and
   the clamp of attempt 1 together 44.6 um cycled (115 mV). Not kept. These runs were not traced. A likely reason
   is that a floor near the hand-over range of the shunts (0.76 to 0.59 V at tt) keeps their sense devices from
   taking over, so the buses are no longer held during the overload.

3. Resistors in series with the dump-bus booster MIMs, 200 kOhm each as on the output buses (res_high_po W = 0.35,
   L = 196 um), set into the schematic and the reduced extracted netlist at 45 um, because Gm2 and Gm3 overload their
   dump buses in the trace. `signoff sim signoff/khn_biquad.toml kick --corner ff_cold --samples 0 --at fcode=255
   --at qcode=40,48,62,80 --at trec=16u -j 4` gave 2.55, 2.49, 8.39 and 1.92 us, against 6.36, 13.9 (a limit cycle,
   372 mV late swing), 2.49 and 7.13 us without the resistors. Q codes 40 and 48 improved and the Q = 2 code missed
   its 8 us. Not kept, and not run on the benches of normal operation. With resistors on both booster MIMs the
   response error at tt also missed function_typ in the earlier attempts (above, under the extracted transconductor).

None of the three attempts was run on the benches of normal operation.

### Q codes at F = 255

The kick rows hold Q codes 40 and 210 at F = 255 and ff_cold, from a scan of the Q word on the schematic. On the
extracted transconductor with the committed 45 um length, `signoff sim signoff/khn_biquad.toml kick --corner ff_cold
--samples 0 --at fcode=255 --at qcode=36,44,48,52 -j 2` and the same with Q codes 56, 58, 60, 64, 70 and 80 gave:

| Q code | 36 | 40 | 44 | 48 | 52 | 56 | 58 | 60 | 62 | 64 | 70 | 80 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| recovery (us) | 2.59 | 6.36 | 3.32 | 13.9 | 2.28 | 3.46 | 3.17 | 4.67 | 2.49 | 2.37 | 2.28 | 7.13 |
| late swing (mV) | 0.001 | 0.003 | 0.001 | 372 | 0.001 | 0.001 | 0.001 | 0.002 | 0.001 | 0.001 | 0.001 | 0.004 |

Q code 48 stays in a limit cycle to the end of the record, inside the range that the rows held. The same Q codes
40 and 48 recover in 2.64 and 1.95 us at F = 167 (ff_cold) and in 2.66 and 2.28 us at F = 255 (tt), so the
cycle is confined to the fastest corner at the highest frequency codes. Q code 48 was added to both
kick_q_range rows.

### Status

Open. The degeneration resistor is now 43.7 um, which centres f0 at the 1 MHz code near 1.006 MHz at tt. There the kick
at ff_cold and F = 255 recovers in 8.13 us at Q code 40 and 5.65 us at Q code 48 (`signoff sim
signoff/khn_biquad.toml kick --corner ff_cold --samples 0 -j 4`, extracted transconductor, and the same in the
clean-clone CI run of 65b937b), so kick_q_range is missed
and listed as open. The recovery there is decided by where a cycle that coexists with the settled state happens to
end, and a perturbation of the solver alone moved it past 8 us at 44.4 um. The cycle is kept going by every
transconductor whose ladder can push more into a bus than its 5 uA cascode carries (Gm2 to Gm5 here), so a fix has
to keep those cascodes conducting through the overload, or the damping larger than the lag that the late recovery
adds. The shunts, the high-pass common mode, a booster output floor and the dump-bus MIM resistors, each on its own,
only move the outcome.
