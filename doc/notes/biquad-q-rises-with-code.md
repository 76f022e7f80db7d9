# Biquad: Q rises with the frequency code

## Failure

With the Q word at the Q = 2 code (70), Q is 1.996 at the 1 MHz code (F = 55) at tt, but it grows with F and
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
At 110 kHz the lag is negligible and the lead still acts, so Q falls below 2.

## Status

Open. The q2_3mhz row (the code for 3 MHz) is missed and q2_110k passes at tt with little margin. A shorter
ladder unit (the delay scales with L squared) or a ladder built to be driven from its far end for the low bits
are the candidates. A shorter unit raises the bus impedance relative to the ladder, which costs monotonicity, so
both must be rerun together.
