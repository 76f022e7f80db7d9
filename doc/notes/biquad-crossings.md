# Biquad: Q and stability at the crossings of the specified ranges

## Corners

crossings/khn_biquad.toml holds every crossing of the supply (1.62 and 1.98 V) and temperature (-40 and
125 C) ranges with tt, ss and ff transistors, the passives following the transistors, except the three that
are sign-off corners (ss_hot, ss_cold and ff_cold). Two more corners put the passives against the
transistors (ss_fast_rc: ss, 1.62 V, 27 C, low passives; ff_slow_rc: ff, 1.98 V, 27 C, high passives).
`make crossings` runs the resp bench at all of them, the ring bench at the three fast corners that the
sign-off set lacks and at ss_fast_rc, and the carry bench at ss, 1.98 V, 125 C (design note on f0
stepping down). All run outside CI.

The ring bench is the kick deck with a 10 mV differential step and no DC input. Its row reads the largest
peak-to-peak swing of any output in the last 4 us, against 2 mV, at F = 255 and at the code where f0 first
passes 3 MHz at each fast corner. The kick rows could not show the fault below, because their 100 mV DC
input moves the operating point enough that an unstable pair at ff and 125 C rings down.

## Failure

With the 6.3 kOhm poly lead in series with each integrating MIM, ladder units of W = 0.84 and L = 4 and the
Q = 2 code 63, extracted khn_ota:

| Corner | Q at F = 55 | Q at F = 167 | F = 255 |
|---|---|---|---|
| tt | 2.11 | 1.73 | Q 2.72 |
| ss_hot | 2.38 | 2.52 | Q 10.5 |
| ff, 1.62 V, 125 C | 3.14 | 7.76 | limit cycle, 318 mV late swing |
| ff, 1.98 V, 125 C | 2.57 | 3.68 | limit cycle, 378 mV late swing |
| ff, 1.62 V, -40 C | 2.50 | 2.66 | Q 8.08 |
| ss, 1.98 V, -40 C | 1.71 | 1.06 | Q 0.87 |

Q at the 1 MHz code spread from 1.71 to 3.14 over tt and the crossings, against 1.6 to 2.4, so no Q code
could hold it. The common mode at ff and 125 C also sat 54 mV high, which the design note on the leakage of
the load switches covers, and resp refused those runs. The Q figures there were read from the same runs with
that check set aside.

## Cause

The integrators' excess phase is close to a delay (about 10 ns at tt in Gm4 at F = 55). It follows the
resistance of the ladder unit, an nfet_01v8 in triode gated at VDD, which reads 30 kOhm at tt, 17 kOhm at
ff_cold, 56 kOhm at ss_hot and 32 to 47 kOhm at ff and 125 C. Supply and temperature move it by a factor of
3.3. A probe of one biquad at F = 255 gave the lag at the pole frequency stage by stage:

| Stage | tt, 5.8 MHz | ff, 1.98 V, 125 C, 6.0 MHz |
|---|---|---|
| Gm4 fold node | 7.9 deg | 10.5 deg |
| Gm4 ladder at code 255 | 9.8 deg | 9.8 deg |
| Gm4 cascode and output | 2.1 deg | 2.4 deg |
| MIM with its lead and the output's shunt capacitance | -28.6 deg | -23.7 deg |
| Gm3 at code 63 | 24.9 deg | 27.8 deg |

The poly lead gives a lead of G·R at f0, a ratio of two poly resistors, so it is the same at every corner
while the lag is not. A series lead also flattens each integrator's gain above its zero, so a longer lead
moves the top-code pole pair up to where the fixed lags are larger: with an ideal resistor at F = 255, Q had
a minimum in the resistance at each corner and no one value served them all. Gm3 at code 63 carries its
current through the low ladder bits only, which lag most.

## Attempts

1. A PMOS cascode between each input device and its fold node, gate from a divider at 0.22·VDD. It cut the
   fold node's shunt conductance from about 7 to 1.6 uS at tt and passed DRC and LVS, but Q at F = 55 still
   spread from 1.75 to 3.29, ten top-code cases were unstable, and noise rose to 451 uV at ss_hot. Gm4's
   phase at 1 MHz did not move (-3.74 deg at tt), so the fold node is not what follows the ladder. Not kept.
2. The lead as one nfet_01v8 W = 1.5 L = 1 in triode gated at VDD, with Q code 64. Q at F = 55 read 1.76 to
   2.26 over tt and the twelve crossings and every top code was stable, but Q at the 3 MHz code fell to 1.51
   at tt, 0.81 at ss_hot and 1.27 at ss_cold, where the row held before. Not kept.
3. Ladder units of W = 0.6 and L = 2.8, the same resistance with half the RC, and each lead as 2.1 kOhm of
   poly (w = 1, l = 6) in series with an nfet_01v8 W = 3 L = 1 gated at VDD, Q code 64, xrs at l = 43.0 for
   f0 at tt. Kept. A lead of MOS alone (W = 2) with this ladder gave 1.99 to 2.35 at F = 55 but 2.79 at the
   3 MHz code at ff_cold, and poly l = 9 with W = 4 gave 2.46 at F = 55 at ff, 1.62 V, 125 C.

The kept lead follows the ladder in its MOS part, and its poly part holds the lead up at the cold, fast
corners where the MOS part alone over-corrected.

## Result

Extracted khn_ota, Q code 64, three ladder units on the MSB leg of each divider and the lead's MOS part at
L = 1.3. Q at F = 6, 55 and 167 at the sign-off corners from `signoff run signoff/khn_biquad.toml` at 07cdabc
(local), at the crossings and the ring-down from `make crossings` at 4ccc986, which has the same circuits. Q at
F = 255 is from scratch runs of resp on an earlier circuit, before those two changes and with xrs still at
l = 43.7 (0.990 MHz at tt, F = 55).

| Corner | Q at F = 6 | Q at F = 55 | Q at F = 167 | Q at F = 255 | Ring at F = 255 |
|---|---|---|---|---|---|
| tt | 1.96 | 1.96 | 1.65 | 1.68 | |
| ss_hot | 2.02 | 1.93 | 1.44 | 1.74 | |
| ss_cold | 1.98 | 1.96 | 1.65 | 1.32 | |
| ff_cold | 1.95 | 2.07 | 2.01 | 2.25 | |
| tt, 1.62 V, 125 C | 2.07 | 2.06 | 1.68 | 2.48 | |
| tt, 1.98 V, 125 C | 1.96 | 1.98 | 1.77 | 2.54 | |
| tt, 1.62 V, -40 C | 2.02 | 2.05 | 1.83 | 1.66 | |
| tt, 1.98 V, -40 C | 1.90 | 1.93 | 1.71 | 1.66 | |
| ss, 1.98 V, 125 C | 1.91 | 1.86 | 1.48 | 1.66 | |
| ss, 1.98 V, -40 C | 1.86 | 1.83 | 1.52 | 1.32 | |
| ff, 1.62 V, 125 C | 2.15 | 2.24 | 2.10 | 4.13 | under 0.001 mV |
| ff, 1.98 V, 125 C | 2.03 | 2.17 | 2.30 | 5.18 | under 0.001 mV |
| ff, 1.62 V, -40 C | 2.08 | 2.19 | 2.11 | 2.25 | under 0.001 mV |
| ss_fast_rc | 2.18 | 2.37 | 2.69 | | |
| ff_slow_rc | 1.83 | 1.75 | 1.33 | | |

The sign-off rows at the four corners are in the datasheet. In the same scratch runs the pole pair is stable
at F = 127, 128, 167, 191, 223, 239 and 255 at tt and the twelve crossings, with Q at most 5.18. Later resp and
ring runs at aa2de04, whose circuits are those of 4ccc986 (design note on f0 stepping down), read Q = 12.1 at
F = 255 at ss_fast_rc; a 10 mV step there, at F = 239 and at F = 223 rings down to under 0.001 mV. The ring-down also holds at the codes
where f0 first passes 3 MHz (F = 160, 138 and 146 at the three fast corners).

## Status

Q at the 1 MHz code holds 1.6 to 2.4 at tt and every crossing of the specified ranges, and at both corners
whose passives go against the transistors (2.37 at ss_fast_rc). Still open: the 3 MHz code reads 1.48 and 1.52
at ss and 1.98 V, 1.44 at ss_hot, 1.33 at ff_slow_rc and 2.69 at ss_fast_rc, and the gain error at the 1 MHz
code reads 2.39 dB at ff, 1.62 V, 125 C and 2.53 dB at ss_fast_rc, against 2 dB (high-pass gain). These are on
the open list. The finger widths, the three ladder units on the MSB leg and the longer lead moved Q at the 3 MHz
code by -0.11 to +0.17 against the circuit before them (1.55 to 1.44 at ss_hot, 2.52 to 2.69 at ss_fast_rc, 2.41 to 2.30 at ff, 1.98 V, 125 C),
and the pole frequency's fall at the major carry F = 128 is mended (design note on f0 stepping down).
