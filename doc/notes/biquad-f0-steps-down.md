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

The pole frequency, read as the band-pass peak, rises across the major carry at the four corners in `signoff run
signoff/khn_biquad.toml` at 07cdabc (local, extracted khn_ota), by 0.47 % at tt, 0.27 % at ss_hot, 0.63 % at
ss_cold and 0.74 % at ff_cold. The step at F = 192 is the subject of the next section. The other rows kept
their status then (Electrical characteristics of the datasheet): Q at the 3 MHz code read 1.44 at ss_hot against
1.55 before, and noise at ss_hot 404 against 408 uV. The model needed a pole beside its delay to keep model_fp
(design note on the model's excess phase).

## At the carry of bit 6, F = 191 to 192

### Failure

The carry bench (benches/carry.sp) reads the band-pass peak at F = 191 and 192 on one AC window at 1000 points
a decade, khn_ota extracted, Q code 64. Single `signoff sim ... carry --at fcode=192` runs at 15f9009, whose
circuits are those of aa2de04 and are kept, give the step from 191 to 192:

| Corner | outputs unloaded | 0.1 pF on every output pin |
|---|---|---|
| tt | -0.176 % | +0.061 % |
| ss_hot | -0.319 % | +0.060 % |
| ss_cold | +0.095 % | +0.277 % |
| ff_cold | +0.192 % | +0.355 % |
| ss, 1.98 V, 125 C | -0.310 % | -0.020 % |
| tt, 1.98 V, 125 C | -0.088 % | +0.216 % |
| ff_slow_rc | -0.018 % | +0.099 % |
| other eight crossings | +0.029 to +0.469 % | +0.217 to +0.704 % |

One LSB is 0.52 % there. The input drive does not matter: with 1 mOhm in place of 1 kOhm per input pin the
steps moved by less than 0.001 % at every corner (carry runs of attempt 1 below, at 822f356). In the CI run of e21c2c7 the sweep bench, which
loads every output pin with 0.1 pF, finds no backward step at the four corners, and in seven of ten mismatch
samples at tt it finds the step down at F = 192.

### Cause

At F = 192 the lower six bits hand their current to bit 6. Taken section by section, current for bit k crosses
7 - k series units of the ladder before its leg. Weighted by current, bits 0 to 6 cross about 1.9 sections more
than the MSB, and bits 0 to 5 about 1.9 more than bit 6, so bit 6's leg lags less than the current that it
takes over, Q falls across the carry (as at F = 128 before the MSB leg had its units) and the peak moves
back. We take the three units on m7 to stand for those 1.9 sections. Lag given to bit 6 also adds to the lower
bits at F = 127 (bit 6 carries half their current), so on this count the MSB leg then needs about 1.5 units more.

### Attempts

Single `signoff sim` runs, khn_ota extracted. None was kept.

1. Three ladder units on m6, as on m7 (822f356). The step at F = 192 rose at all fifteen corners with both
   loads, by +0.178 % (ss, 1.98 V, 125 C, unloaded) to +0.80 %, +0.204 and +0.336 % at tt and ss_hot unloaded,
   and by +0.088 to +0.582 % over ten mismatch samples at tt with 0.1 pF. Two units gave +0.123 and +0.227 % at tt and
   ss_hot unloaded, four +0.301 and +0.453 % with the cell 1.8 um wider. Two faults left it out:
   - The major carry fell: -0.165 % at ss_hot in the sweep (+0.27 % before) and +0.145 % at tt (+0.47 %);
     three of three mismatch sweeps at tt stepped down at F = 128, by 0.03 to 0.13 %. With two units the
     carry read -0.052 % at ss_hot.
   - A 10 mV step rang on at ss, 1.62 V, 27 C with low passives at F = 255 (ring bench, row ring_top): 29.3 mV
     of late swing with three units and 7.2 mV with two, against 2 mV, and 1.3e-6 mV without them.
2. More units on m7 with units on m6 (m7 and m6: 4 and 2, 4 and 3, 5 and 3, 5 and 3 with the m6 units in the
   MSB row, 6 and 3). Both carries rose at tt and ss_hot:

   | m7, m6 | 128, tt | 128, ss_hot | 192, tt | 192, ss_hot | Q at F = 167, ss_hot | at ss_fast_rc |
   |---|---|---|---|---|---|---|
   | 3, 0 (kept) | +0.373 % | +0.154 % | -0.176 % | -0.319 % | 1.44 | 2.69 |
   | 4, 2 | +0.253 % | +0.008 % | +0.101 % | +0.220 % | 1.58 | 3.24 |
   | 4, 3 | +0.122 % | -0.173 % | +0.256 % | +0.442 % | 1.59 | 3.32 |
   | 5, 3 | +0.288 % | +0.069 % | +0.280 % | +0.482 % | 1.68 | 3.68 |
   | 5, 3, MSB row | +0.352 % | +0.155 % | +0.300 % | +0.497 % | 1.71 | 3.85 |
   | 6, 3 | +0.416 % | +0.252 % | +0.330 % | +0.543 % | 1.80 | 4.23 |

   All steps with the outputs unloaded; the first row is aa2de04, the others its circuit with the units
   changed. Q from resp at F = 167 (1.443 at ss_hot at 15f9009, 2.691 at ss_fast_rc at aa2de04). The F = 255 step at ss_fast_rc rang on with 216.7 mV (4 and 2) and
   269.8 mV (5 and 3) of late swing, and Q at the 3 MHz code there rose by 20 to 57 %. Not kept.
3. Three units on m6 with the lead's MOS part at L = 1.45 and 1.6 in place of 1.3, to take back the lag at the
   top codes. The ring at ss_fast_rc, F = 255, died out (0.27 and 0.006 mV), but the major carry fell by
   0.346 and 0.528 % at ss_hot with 0.1 pF, and Q at the 3 MHz code fell from 1.44 to 1.29 and 1.11 at ss_hot,
   a listed miss worse by over a tenth. Not kept.

Every unit that evens the lags adds lag at the top codes, where ss, 1.62 V, 27 C with low passives (slow ladder,
fast passives) already reads Q = 12.1 at F = 255 (resp at aa2de04); a longer lead that
takes the lag back costs the major carry and Q at ss_hot. Less lag in the ladder itself (a shorter unit, within
code_min_step) was not tried.

Seen on the way and not followed: in the mismatch runs of the carry bench at F = 192, two or three of ten samples
with two or four units on m6, and with five on m7 and three on m6, had an output common mode 52 to 101 mV from
VCM (low-pass or band-pass), over the bench's 50 mV check. The samples differ from circuit to circuit, because
the draw follows the device count. None did at aa2de04 or with three units on m6.

### Status

Missed. With the outputs unloaded the pole frequency falls from F = 191 to 192 at tt, ss_hot, ss and tt at
1.98 V and 125 C, and ff_slow_rc; with 0.1 pF at ss, 1.98 V, 125 C; and in seven of ten mismatch samples at tt.
The sweep with the outputs unloaded (`--at cload=0` at 15f9009) finds F = 192 as the only backward step at tt
(-0.173 %) and ss_hot (-0.309 %), and none at ss_cold and ff_cold.
The rows carry_192_unloaded and monotonic_mismatch stay on the open list with these figures.
