# Biquad: Q at the crossings of the specified ranges

## Run

`make crossings` runs the resp bench, the shortest bench of the biquad, at three corners that the sign-off set
does not hold. Slow and cold is the sign-off corner ss_cold. Figures are from the schematic netlists, Q code 61.

| Corner | Process, supply, temperature, passives | f0 at F = 55 | Q at F = 6, 55, 167 |
|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 0.887 MHz | 2.20, 3.28, unstable |
| ss_fast_rc | ss, 1.62 V, 27 C, low | 1.053 MHz | 2.12, 2.67, 5.29 |
| ff_slow_rc | ff, 1.98 V, 27 C, high | 0.915 MHz | 1.75, 1.67, 1.51 |

## Failure

At ff_hot_low and F = 167 the low-pass gain rises to +19.8 dB at 2.64 MHz and its phase then jumps by
+170 degrees, so the poles have crossed into the right half plane and the filter oscillates. Q at the 1 MHz
code is out of its 1.6 to 2.4 band at ff_hot_low and ss_fast_rc, and Q at the 3 MHz code at all three.

## Cause

Not traced device by device. The pattern fits the excess phase of the integrators seen at ss_hot (see the notes on excess phase and on Q rising with
code). It grows where the supply is low and the devices are hot or slow, and the phase lead of the MIM lead
resistors shrinks where the passives are fast. At ff_slow_rc the lead gives too much phase lead and Q falls.

## Status

Open, listed with the open items. The khn_ota codes bench has not been run at the crossings.
