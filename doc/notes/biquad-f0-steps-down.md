# Biquad: pole frequency steps down at high codes

## Failure

The sweep bench at tt on the schematic found five codes whose pole frequency is below that of the code below:
192, 208, 224, 240 and 248 (the steps 191 to 192 and 223 to 224 read 3.437 to 3.427 MHz and 4.068 to
4.047 MHz on the finer resp grid). One transconductor alone, swept at DC over all 256 codes, has no backward
step and a smallest step of 0.68 LSB.

## Cause

At DC each divider bus sits at about 130 Ohm, under 1 % of the ladder's R. The booster loops are compensated
for 60 degrees at about 16 MHz, so on a scratch bench of one transconductor at tt the bus impedance rose to
0.4 kOhm at 1 MHz and 1.9 kOhm at 5 MHz, 2 to 11 % of R. The design review's nodal solve of the ladder already
gives 8 backward steps at 2 %. The ladder's own delay (see the note on Q rising with code) adds a
code-dependent phase on top.

## Earlier attempts, with f0 read as the low-pass -90 degree point

With the 4.2 kOhm lead resistors and the Q code at 61 (see the note on Q rising with code) the sweep at tt
on the schematic finds four backward codes, 225, 233, 241 and 249, all above 4.38 MHz and each below 0.4 %. The other
corners find 3 (ss_hot), 5 (ss_cold) and 20 (ff_cold), all above 3.5 MHz. A faster bus (lower ladder capacitance on the bus, or
more cascode current) or a higher ladder R relative to the bus impedance are the candidates. The noise work
showed that a higher ladder R alone costs transconductance at the folding node (see the transconductor noise
note).

With the boosters at W = 30 um, which take gate capacitance off the buses (see the note on excess phase), the
sweep on the schematic (`signoff sim` of sweep at every corner) finds 4 backward codes at tt, none at ss_hot,
6 at ss_cold and 19 at ff_cold, against 4, 3, 5 and 20 before. The lighter bus alone does not close the row.

### Third attempt: booster current doubled

The boosters set how fast a bus follows its current, so we raised their current from 3 to 6 uA, with every
booster load (xlbp, xlbn, xlbda, xlbdb) at W = 12 um, L = 5 um in place of W = 6 um. The boosters stay at
W = 30 um, and the bus rises by the extra Vgs. Raising the output-bus boosters alone is not possible, because
the output bus then sits above its dump bus and drives current through the ladder. That first try read a
common-mode offset of 251 mV at ff_cold (`signoff sim signoff/khn_biquad.toml cmloop --corner ff_cold
--samples 0`), with the HP common mode 80 mV below VCM.

With all four boosters at 6 uA, the sweep on the schematic (`signoff sim signoff/khn_biquad.toml sweep --corner
C --samples 0`) gives:

| Corner | Backward codes | Before | fp_min | fp_max | CPU of the sweep |
|---|---|---|---|---|---|
| tt | 0 | 4 | 23.5 kHz | 5.07 MHz | 354 s |
| ss_hot | 0 | 0 | 15.4 kHz | 3.54 MHz | 166 s |
| ss_cold | 4 (225, 233, 241, 249) | 6 | 17.8 kHz | 3.85 MHz | 197 s |
| ff_cold | 9 | 19 | 35.4 kHz | 6.44 MHz | 437 s |

At ff_cold the backward codes are 193, 209, 217, 225, 229, 233, 241, 245 and 249, all above 4.5 MHz. Each of
them adds the LSB to an even code, which points to the LSB path, the longest through the ladder. The largest
step is −0.39 % (241, 5.893 to 5.870 MHz).

The other rows on the schematic, with `signoff sim` and `--samples 0`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f0 at F = 55, Q code 62 | 0.991 MHz | 0.702 MHz | 0.767 MHz | 1.270 MHz |
| Q at F = 55, Q code 62 | 2.10 | 2.44 | 2.18 | 1.95 |
| Q at F = 55, Q code 64 | 2.04 | 2.36 | 2.11 | 1.91 |
| Q at F = 167, Q code 62 | 2.01 | 2.68 | 2.17 | 2.00 |
| bus_pm | 54.8 deg | 64.1 deg | 58.7 deg | 47.4 deg |
| common-mode offset | 7.5 mV | 1.4 mV | 17.2 mV | 16.7 mV |
| noise | 367 uV | 449 uV | | |
| THD | −75.5 dBc | −59.0 dBc | | |
| wake-up | | 6.0 us | | |
| power | 0.967 mW | | | |

The higher bus costs Q. At the Q code of 62 Q reads 2.44 at ss_hot, over the 2.4 limit, and f0 at tt falls
from 1.011 to 0.991 MHz. The Q code of 64 brings ss_hot back to 2.36. Noise at ss_hot reads 449 uV against
446 uV with the 3 uA boosters.

At 9 uA (booster loads at W = 18 um) the same runs give:

| Corner | Backward codes | fp_min | fp_max | CPU of the sweep | bus_pm |
|---|---|---|---|---|---|
| tt | 0 | 23.1 kHz | 4.99 MHz | 269 s | 54.7 deg |
| ss_hot | 0 | 15.0 kHz | 3.47 MHz | 157 s | 64.4 deg |
| ss_cold | 5 (209, 225, 233, 241, 249) | 17.8 kHz | 3.67 MHz | 125 s | 58.8 deg |
| ff_cold | 4 (225, 233, 241, 249) | 34.9 kHz | 6.37 MHz | 377 s | 46.2 deg |

The ff_cold steps shrink to −0.14 % at most, but ss_cold does not improve, and its step at 209 lies at 2.95 MHz,
inside the specified span. There the steps seem to follow the ladder's own delay rather than the bus. At the Q
code of 62, f0 at tt reads 0.979 MHz, under the 0.98 MHz limit, and Q reads 2.14 at tt and 2.48 at ss_hot. The Q
code of 66 gives 2.01 at tt, 2.31 at ss_hot, 2.10 at ss_cold and 1.91 at ff_cold. Power is 1.06 mW at tt, noise
367 uV at tt and 454 uV at ss_hot, THD −74.7 dBc at tt and −57.7 dBc at ss_hot, and wake-up 6.3 us at ss_hot.
Another 3 uA on each booster would take power to about 1.15 mW at tt.

Neither current was kept. Both leave backward codes at ss_cold and ff_cold, and both would need Rs and the Q
code trimmed again.

With the output-bus MIM resistors and the common-mode detectors, the clean-clone CI run of 270efaf counts 10,
0, 10 and 26 backward codes at tt, ss_hot, ss_cold and ff_cold, against 5, 0, 4 and 20 before. That change
was made for the overload limit cycle and for Q over mismatch, and was not tuned for this row.

With the degeneration resistor shortened from 45 to 43.7 um, which raises G_u and centres f0 at the 1 MHz code
near 1.006 MHz at tt, the clean-clone CI run of 65b937b counts 9, 2, 10 and 27 backward codes at tt, ss_hot,
ss_cold and ff_cold.

## At the major carry, with f0 read as the band-pass peak

### Failure

The low-pass -90 degree point is the pole frequency only while the section's phase stays the same from code
to code. Read as the band-pass peak (sweep bench at `ac dec 60`, khn_ota extracted, single `signoff sim` runs
at 3f07c3a), the pole fell across the major carry, F = 127 to 128: -0.53 % at tt, -0.95 % at ss_hot and
-1.29 % at ss_cold (and -0.07 % at F = 240 at ss_cold), none at ff_cold, where one LSB adds +0.78 %. Q fell
there too, so the -90 degree point rose at every corner and hid the step.

### Cause

Found on scratch decks of the filter at F = 127 and 128 run with signoff's ngspice settings.

- The upper four bits switch the load and sink groups of each bus. The switched loads of bits 6 and 5 were
  drawn as 5 um fingers and the sinks of bit 7 as 10 um fingers, against 10 and 7.5 um in their
  references. signoff's ngspice picks each model bin by finger width, so the 5 um loads ran 4 % strong
  (5.096 against 4.894 uA). At F = 127 the integrators' common-mode share read 1.07 against 1.35 uA at
  F = 128, and their output common mode sat 29 mV higher.
- Current for the lower bits crosses more of the ladder's RC than the MSB leg's current, so the integrators
  lag more at F = 127, whose current is all in the lower bits, than at 128. With the fingers mended the pole
  still fell by 0.30 % at ss_hot.

### Attempts

Carries below are the band-pass peak from F = 127 to 128 in single `signoff sim` resp runs, khn_ota extracted.

1. Every switched load and sink drawn with the finger width of its reference. Carry +0.07 % at tt, -0.30 % at
   ss_hot, +0.20 % at ss_cold, +0.52 % at ff_cold. Kept.
2. Two ladder units on the MSB leg, drain and source on m7 and gate at VDD as in every unit, so that the MSB
   current lags as the ladder's does. The carry rose at every corner (+0.19 % at ss_hot), but Q at the 3 MHz
   code rose from 2.52 to 3.31 at ss, 1.62 V, 27 C with fast passives and from 2.41 to 2.84 at ff, 1.98 V,
   125 C, over a tenth worse. Not kept. With the lead's MOS part at L = 1.25 the ss_hot carry fell to
   +0.01 %, and at L = 1.5 to -0.19 %.
3. Three such units (about 45 fF), with the lead's MOS part at L = 1.3 in place of 1 to take back the added
   lag at the top codes. Carry +0.47 % at tt, +0.27 % at ss_hot, +0.62 % at ss_cold, +0.74 % at ff_cold.
   Q at the 3 MHz code at the crossings reads 1.33 to 2.69 (2.69 at ss, 1.62 V, 27 C with fast passives,
   +7 %). Kept. With three units, L = 1.15 and 1.25 gave 3.19 and 2.84 there, and four units raised Q at
   the 3 MHz code by 15 to 24 %.

Tried for diagnosis and not kept: the bias groups of F = 127 held at 128 (carry +0.06 % at tt), a zero network
on the dump-bus boosters (-0.74 %), and whole classes of parasitics taken out (without the ladder's
capacitance, +0.33 %).

### Status

The pole frequency, read as the band-pass peak, rises at every step of F at the four corners in `signoff run
signoff/khn_biquad.toml` at 07cdabc (local, extracted khn_ota), so monotonic is met. Across the major carry it
rises by 0.47 % at tt, 0.27 % at ss_hot, 0.63 % at ss_cold and 0.74 % at ff_cold. The smallest step is now at
F = 192 at tt and ss_hot, 0.12 and 0.13 LSB, and in seven of ten mismatch samples at tt the pole steps down
there, by 0.05 to 0.34 %, so monotonic_mismatch is missed and stays on the open list. It was not run with the
band-pass peak on the revision before. At F = 192 the lower six bits hand their current to bit 6, and we take
the small step to come from bit 6's leg lagging less than theirs, as the MSB leg did at F = 128 (not traced
further). The other rows keep their status (Electrical characteristics of the datasheet): Q at the 3 MHz code
reads 1.44 at ss_hot against 1.55 before, and noise at ss_hot 404 against 408 uV. The model needed a pole
beside its delay to keep model_fp (design note on the model's excess phase).
