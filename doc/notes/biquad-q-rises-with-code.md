# Biquad: Q rises with the frequency code

## Failure

With the Q word at the Q = 2 code of the first cut (70), Q is 1.996 at the 1 MHz code (F = 55) at tt, but it grows with F and
depends on which bits are set. The resp bench at tt on the schematic gave:

| F | f0 | Q |
|---|---|---|
| 6 | 0.117 MHz | 1.67 |
| 55 | 0.98 MHz | 2.00 |
| 167 | 2.97 MHz | 3.55 |
| 191 | 3.44 MHz | 4.69 |
| 192 | 3.43 MHz | 3.67 |
| 223 | 4.07 MHz | 7.18 |
| 224 | 4.05 MHz | 5.10 |

Adjacent codes differ by up to 40 % in Q, so the cause follows the ladder path rather than the frequency alone.

## Cause

Each integrator's transconductance lags by the RC delay of the R-2R ladder and the booster-held buses. Current
for the lower bits passes through more ladder sections, so a code with many low bits set (191, 223) lags more
than the next code with only high bits set (192, 224). The 2 kOhm lead resistor in series with each MIM adds a
lead that grows with f0, which the Q code absorbs at 1 MHz, but it can't follow a lag that depends on the code.
At 110 kHz both the lag and the lead are negligible, so Q falls to about what the code alone gives (128/70 = 1.83,
less the integrators' losses), below 2.

## Fix

The lead resistor was raised from 2 kOhm (l=5) to 4.2 kOhm (l=12), which moves its zero from 26 MHz to 13 MHz,
so the lead at 3 MHz cancels most of the extra lag there. Q at 1 MHz then fell below 2, and the Q code for Q = 2
moved from 70 to 61. The resp bench at tt on the schematic, with the lower-noise transconductor, gave:

| Lead resistor, Q code | Q at F = 6 | Q at F = 55 | Q at F = 167 | Q at F = 247 |
|---|---|---|---|---|
| 2 kOhm, 70 | 1.71 | 2.03 | 4.01 | no crossing (sweep) |
| 4.2 kOhm, 70 | 1.68 | 1.76 | 1.87 | 2.09 |
| 4.2 kOhm, 61 | 1.90 | 2.00 | 2.21 | 2.75 |

## Status

Met at tt for the codes of 110 kHz, 1 MHz and 3 MHz. The spread over the corners is in the sign-off table. The
lag still depends on the bits that are set, so Q keeps rising above 3 MHz, and the Q codes that stay stable at
F = 255 are not characterized yet.
