# Transconductor: booster loop margin

## Failure

The regulated cascodes of the divider buses had 40 degrees of phase margin at tt (Tian probe between bo and bg, outputs on 3.35 pF), against the 60 degrees we want.

## Cause

The bus node carries the ladder, and through the ladder resistance most of its 1 pF of gate capacitance appears at the bus below a few MHz. With the cascode at 5 uA (gm about 105 uS), the bus pole lies near 35 MHz, while the booster alone crossed at 37 MHz. Narrower boosters, less booster current and a Miller capacitor from the bus to the booster output moved the margin by a few degrees only.

## Fix

Each booster output carries a 7 um by 7 um cap_mim_m3_1 (about 100 fF) to VSS. The crossover drops to 16 MHz with 65 degrees at tt, 66 at ss_cold, 64 at ff_cold and 66 at ss_hot.

## Every booster over the code

The figures above came from the busp booster alone at F = 55. The cmloop bench now breaks one output-bus booster (busp) and one dump-bus booster (dumpb) of Gm1, Gm4 and Gm5 at F = 0 and at F = 255, with the same Tian probe, and bus_pm is the worst of the twelve. At F = 0 every leg of Gm4 and Gm5 hangs on the dump bus, at F = 255 on the output bus. Gm1 keeps its code (128) at both.

The busn and dumpa boosters see the same loading as busp and dumpb, so they are not probed. A single check with the breaks moved to busn and dumpa, on a modified copy of the schematic netlist outside the sign-off flow, read the same margins within 0.01 degrees at tt and 0.4 degrees at ff_cold.

Phase margins in degrees, schematic, from `signoff sim signoff/khn_biquad.toml cmloop --corner C --samples 0` with the bench load (0.1 pF on each output pin):

| Loop | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gm1 output bus, F = 0 | 60.2 | 62.5 | 62.3 | 57.1 |
| Gm1 dump bus, F = 0 | 49.8 | 54.0 | 51.7 | 45.8 |
| Gm4 output bus, F = 0 | 58.6 | 61.0 | 61.0 | 54.4 |
| Gm4 dump bus, F = 0 | 47.6 | 54.0 | 49.5 | **41.8** |
| Gm5 output bus, F = 0 | 58.6 | 61.0 | 61.0 | 54.4 |
| Gm5 dump bus, F = 0 | 47.6 | 53.9 | 49.5 | **41.8** |
| Gm1 output bus, F = 255 | 60.3 | 62.5 | 62.5 | 57.3 |
| Gm1 dump bus, F = 255 | 49.8 | 54.0 | 51.7 | 45.8 |
| Gm4 output bus, F = 255 | 54.2 | 59.2 | 53.3 | **41.1** |
| Gm4 dump bus, F = 255 | 60.6 | 61.2 | 62.5 | 59.0 |
| Gm5 output bus, F = 255 | 58.1 | 58.3 | 58.3 | 49.6 |
| Gm5 dump bus, F = 255 | 60.6 | 61.2 | 62.5 | 59.2 |
| bus_pm | 47.6 | 53.9 | 49.5 | **41.1** |

The same runs with the output pins unloaded (cload = 0, which no bus row judges) move the dump-bus loops by less than 0.3 degrees, but the output-bus loops at F = 255 fall to 50.9 (Gm4) and 59.7 (Gm5) at tt and to 32.4 (Gm4) and 38.2 (Gm5) at ff_cold.

We read three things from these runs:

- The loops of Gm4 and Gm5 lose margin as the ladder moves onto their bus, and the dump-bus booster with the whole ladder is the weakest loop at tt, ss_hot and ss_cold.
- The output-bus loop depends on the node the cascode drives. Gm4 on the band-pass node reads below Gm5 on the low-pass node, and at ff_cold both fall sharply when the pins are unloaded, so the output node's impedance enters the booster loop through the cascode drain.
- ff_cold is the worst corner for every loop, and bus_pm misses its 45 degree limit there by 3.9 degrees.

The circuit is unchanged. Each cmloop run takes 45 to 65 s of wall time on one thread.

## Boosters at W = 30 um

The boosters went from W = 180 um to W = 30 um at the same 3 uA to lift the bus (see the note on excess
phase). The narrower gate also loads the bus less. On the schematic, `signoff sim` of cmloop at every corner:

| Loop (bench load) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gm1 dump bus, F = 0 | 60.7 | 66.3 | 63.7 | 57.0 |
| Gm4 dump bus, F = 0 | 58.0 | 65.2 | 61.3 | 52.3 |
| Gm5 dump bus, F = 0 | 57.9 | 65.1 | 61.3 | 52.2 |
| Gm4 output bus, F = 255 | 63.5 | 69.9 | 67.0 | 55.7 |
| Gm5 output bus, F = 255 | 65.0 | 69.2 | 68.6 | 62.6 |
| bus_pm | 57.9 | 65.1 | 61.3 | 52.2 |

Every other booster loop reads above 76 degrees. With the output pins unloaded the worst is 51.7 degrees (Gm4
output bus, F = 255, ff_cold). The HP common-mode loop rose from 65.3 to 78.0 degrees at tt.

Before W = 30 um, other booster sizes were tried at W = 180 um's 3 uA, each on cmloop at tt and ff_cold and on
resp at tt and ff_cold (schematic, `signoff sim ... --samples 0`):

| Boosters | bus_pm tt | bus_pm ff_cold | resp at tt | Why not kept |
|---|---|---|---|---|
| W = 120 | 50.7 | 44.7 | 0.995 MHz, Q 2.02 | under 45 degrees at ff_cold |
| W = 120, 16 um MIMs on the dump boosters | | 42.9 | Q 1.86 (1.55 at ff_cold) | a slower dump bus upsets the division at f0, resp_err 2.5 dB at ff_cold |
| W = 90 | 52.7 | 46.6 | 0.990 MHz, Q 2.03 | little margin at ff_cold |
| W = 90, 14 um MIMs | 56.4 | 49.7 | 0.992 MHz, Q 1.98 | Q 1.72 and resp_err 1.63 dB at ff_cold |
| W = 60 | 55.2 | 49.0 | 0.982 MHz, Q 2.05 | f0 at the edge of its tt limit before Rs was retrimmed |
| W = 90, 13 um MIMs | 54.6 | 48.8 | 0.991 MHz | superseded by W = 30 with Rs retrimmed, which has more margin |

A narrower booster takes gate capacitance off the bus, which lifts every loop and raises Q, but lowers f0 at
tt by 0.5 to 0.8 % a step. A larger MIM lowers the crossover, which helps the dump-bus loops but lowers Q.
The four boosters are kept alike, so that the output and dump buses have the same impedance at f0.

## The lead resistor and the extracted transconductor

On the extracted transconductor the lead resistors in series with the integrating MIMs went from 4.2 to
6.3 kOhm to bring Q back (see the note on the transconductor layout). The cmloop bench at ff_cold then read
bus_pm 35.8 degrees, from the Gm4 output-bus loop at F = 255 (18.7 with the pins unloaded). The same lead on
the schematic read 45.0, against 55.7 at 4.2 kOhm, so most of the loss comes from the lead and the rest from
the wiring. The output-bus loop at F = 255 sees the filter's resonance through the cascode drain, and the lead
moves that resonance onto the loop's crossover.

Lead length against the worst corners, extracted khn_ota, each from `signoff sim signoff/khn_biquad.toml
cmloop --corner ff_cold --samples 0` and `signoff sim signoff/khn_biquad.toml resp --corner tt,ss_hot
--samples 0` (the Gm4 output-bus loop at F = 255, with pins loaded and unloaded):

| Lead | Q code | bus_pm ff_cold | Gm4 output bus, unloaded | Q at F = 55, ss_hot | Q at F = 167, ss_hot |
|---|---|---|---|---|---|
| l = 15 (5.3 kOhm) | 62 | 49.7 (dump bus) | 44.7 | 2.54 | 3.56 |
| l = 16.5 (5.8 kOhm) | 62 | 49.7 (dump bus) | 32.1 | 2.44 | 2.97 |
| l = 17 (6.0 kOhm) | 62 | 48.8 | 27.8 | 2.41 | 2.81 |
| l = 17 (6.0 kOhm) | 63 | 44.6 | 24.6 | 2.36 | 2.74 |
| l = 18 (6.3 kOhm) | 62 | 35.8 | 18.7 | 2.35 | 2.52 |

With the overload shunts drawn, the extracted transconductor moved again. At l = 17 the cmloop bench at
ff_cold read 39.9 degrees, resp at ss_hot read Q 2.42 at F = 55 and 2.96 at F = 167, and the kick at F = 255
took 10.7 us at tt. At l = 18 the same runs read 35.1 degrees, Q 2.36 and 2.65, and 3.0 us. We keep l = 18,
which meets q2 and the kick at tt, and bus_pm at ff_cold stayed open at 35.1 degrees until the output-bus MIM
resistors below. The margin changes
steeply with the lead and even with the Q code, and the unloaded output-bus loop at F = 255 is below
30 degrees, so this loop is weak. A cascode with less drain feedthrough, or a booster crossing well away from
the filter's pole at F = 255, are the candidates, and neither has been tried.

## The common-mode detectors

With the detectors ahead of the sense pairs (see the note on Q over mismatch), the same cmloop run at ff_cold
read 32.4 degrees at the Gm4 output-bus loop at F = 255, and the filter's Q there rose from 10.2 to 10.8.
A 30 fF MIM straight on each band-pass and low-pass output, with the integrating MIMs at 38.5 um, brings it
to 35.7 degrees (Gm5 output bus) and 13.6 with the pins unloaded, with Q at F = 255 down to 9.8. Between
variants the margin moved by up to 5 degrees for a few tenths of a percent of f0, so it stays as fragile as
before.

## Output-bus MIM resistors

To end the limit cycle after an overload at ff_cold and F = 255 (note on the overload limit cycle), each
output-bus booster MIM is now reached through about 200 kOhm of res_high_po. The zero near 2.7 MHz takes the
filter's resonance off the output-bus loop's crossover. On the extracted transconductor, `signoff sim
signoff/khn_biquad.toml cmloop --corner ff_cold --samples 0` reads:

| Loop at ff_cold | before | with the resistors |
|---|---|---|
| Gm4 output bus, F = 255 | 35.2 | 62.8 |
| Gm5 output bus, F = 255 | 35.1 | 59.5 |
| Gm4 output bus, F = 0 | 70.7 | 51.0 |
| Gm5 dump bus, F = 0 | 50.7 | 50.6 |
| bus_pm | 35.1 | 50.6 |
| bus_pm with the pins unloaded | 13.0 | 50.7 |

The output-bus loops at F = 0, where the ladder hangs on the dump bus, lose margin but stay near the dump-bus
loops. The same command at the other corners (`--corner tt,ss_hot,ss_cold -j 2`, 576 s of CPU for six runs)
reads bus_pm 51.1 degrees at tt, 51.1 at ss_hot and 54.0 at ss_cold, each from the Gm4 or Gm5 output-bus loop
at F = 0, and 51.1, 51.1 and 53.9 with the pins unloaded. bus_pm is met at every corner on the extracted
transconductor.

## Open

The bus impedance is 131 Ohm at DC but 410 Ohm at 1 MHz and about 1.9 kOhm at 5 MHz at tt (2.5 kOhm at ss_cold), against 200 Ohm up to 5 MHz, with the boosters at W = 180 um. It was not measured again at W = 30 um. DC division is unaffected (no backward step at any corner run), but the divided current gains phase error at high frequency.
