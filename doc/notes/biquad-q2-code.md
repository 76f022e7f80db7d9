# Biquad: the Q = 2 code after the bias that follows the code

## Failure

With the revised transconductor on the extracted cell and Q code 62, Q at the 1 MHz code rose from 1.94 to 2.15
at tt and from 2.35 to 2.42 at ss_hot, over the 2.4 limit of q2. Q at F = 6 rose from 1.89 to 2.05 at tt, so
most of the rise does not come from excess phase.

Single `signoff sim signoff/khn_biquad.toml resp` runs, extracted khn_ota, Q code 62:

| Revision | F | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 98dcb7c (before the revision) | 6 | 1.89 | 2.04 | | |
| 98dcb7c | 55 | 1.94 | 2.35 | | |
| 98dcb7c | 167 | 1.78 | 2.60 | | |
| 98dcb7c | 255 | 2.48 | 11.59 | | |
| 7629aa7 | 6 | 2.05 | 2.11 | 2.06 | 2.02 |
| 7629aa7 | 55 | 2.15 | 2.42 | 2.12 | 2.09 |
| 7629aa7 | 167 | 1.76 | 2.57 | 1.66 | 1.65 |
| 7629aa7 | 255 | 2.74 | 10.84 | 1.93 | 1.61 |

## Cause

Not traced. The DC code sweep of one khn_ota shows the ratio of code 62 to code 128, which sets Q with the
summing resistor, moved by only 0.5 % (division at the low codes is closer to exact now: code 6 reads 1.019 times
its nominal share against 1.084 before). The new output branch also raised the schematic's Q at F = 6 by the
same 8 % (1.86 to 2.02), so it is not the layout either. The 100 fF MIMs on the output-bus booster outputs raise
Q at ss_hot and F = 255 from 9.3 to 10.8 and at F = 55 by 0.01 (a trial with them taken out of the extracted
netlist), and Q at ss_hot and F = 255 was 11.6 before the revision too.

## Fix

Q code 63 is the Q = 2 code now. It reads 2.11, 2.38, 2.08 and 2.05 at the 1 MHz code at tt, ss_hot, ss_cold and
ff_cold, and 1.73, 2.52, 1.63 and 1.61 at the 3 MHz code (`signoff sim ... resp --at fcode=55,167 --at qcode=63`,
7629aa7). No single code holds both rows at every corner: the 3 MHz code spans 1.61 to 2.52, a ratio of 1.56
against the 1.5 that the 1.6 to 2.4 window allows, so q2_3mhz stays open at ss_hot, and code 63 leaves 0.02 of
margin on q2 at ss_hot and on q2_3mhz at ff_cold.

A longer lead resistor in series with each integrating MIM (8.4 kOhm, l = 24 um, instead of 6.3 kOhm) brought Q
at the 1 MHz code to 1.88 at tt and 2.09 at ss_hot, but Q at the 3 MHz code fell to 1.05 at tt and 1.50 at
ss_hot, so it was not kept.
