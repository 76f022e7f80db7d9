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

## Status

Open. With the 4.2 kOhm lead resistors and the Q code at 61 (see the note on Q rising with code) the sweep at tt
on the schematic finds four backward codes, 225, 233, 241 and 249, all above 4.38 MHz and each below 0.4 %. The other
corners find 3 (ss_hot), 5 (ss_cold) and 20 (ff_cold), all above 3.5 MHz. The monotonic row counts every
code, so it is still missed. A faster bus (lower ladder capacitance on the bus, or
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
