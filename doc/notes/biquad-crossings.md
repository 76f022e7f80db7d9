# Biquad: Q at the crossings of the specified ranges

## Run

`make crossings` runs the resp bench, the shortest bench of the biquad, at three corners that the sign-off set
does not hold. Slow and cold is the sign-off corner ss_cold. The transconductor's own shortest bench, codes,
was run at the same corners with `signoff sim crossings/khn_biquad.toml codes --corner
ff_hot_low,ss_fast_rc,ff_slow_rc --samples 0`. Figures are from the schematic netlists, boosters at
W = 30 um, Q code 62.

| Corner | Process, supply, temperature, passives | f0 at F = 55 | Q at F = 6, 55, 167 | resp_err at F = 55 |
|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 0.976 MHz | 2.15, 2.83, 6.15 | 2.36 dB |
| ss_fast_rc | ss, 1.62 V, 27 C, low | 1.023 MHz | 2.15, 2.79, 5.11 | 2.19 dB |
| ff_slow_rc | ff, 1.98 V, 27 C, high | 0.940 MHz | 1.75, 1.66, 1.43 | 1.29 dB |

The codes bench finds no backward DC step at any of the three, and a smallest step of 0.77, 0.81 and
0.63 LSB.

## Failure

Q at the 1 MHz code is out of its 1.6 to 2.4 band at ff_hot_low and ss_fast_rc, and Q at the 3 MHz code
at all three. The gain error at the 1 MHz code is over 2 dB at the first two. f0 at ff_slow_rc lies below the
0.98 MHz that the typical row asks, which that row holds at tt only.

With the boosters at W = 180 um and Q code 61 the same runs read Q 3.28 and 2.67 at the 1 MHz code, and at
ff_hot_low and F = 167 the poles had crossed into the right half plane (+19.8 dB low-pass peak at 2.64 MHz).
The lighter buses took the 3 MHz code back to a stable, if high, Q.

## Cause

Not traced device by device. The pattern fits the excess phase of the integrators seen at ss_hot (see the
notes on excess phase and on Q rising with code). It grows where the supply is low and the devices are hot
or slow, and the phase lead of the MIM lead resistors shrinks where the passives are fast. At ff_slow_rc the
lead gives too much phase lead and Q falls.

## Status

Open, listed with the open items. The three recorded attempts on Q at ss_hot (see the note on excess
phase) are also the attempts on these corners.
