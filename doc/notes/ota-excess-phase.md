# Transconductor: excess phase grows at ss_hot

## Failure

The short-circuit transconductance lags by 1.3 degrees at 1 MHz at tt (code 55) but by 5.0 degrees at ss_hot. At code 255 the figures are 2.6 and 5.1 degrees. The Q of the filter follows the excess phase of its integrators, so this spread counts against the Q row, which the lead resistors can only correct for one corner.

## Cause

At code 255 and ss_hot, 3.1 of the 5.1 degrees come from the fold node and the rest from the ladder and the bus impedance (about 2 degrees at every corner). At ss_hot the buses sit at 0.29 V, so the folding sinks keep 0.235 V of drain voltage against 0.144 V of Vdsat. Near the edge of saturation the Cgd of each sink (nfet_01v8_lvt W=30 L=4) rises from 7.9 fF at tt to 46 fF, and the fold node works into a ladder resistance that is also about 1.6 times higher when hot.

## Attempts

Tried in simulation:

- Folding sinks and the NMOS reference at W = 15 um, L = 2 um (keep-alive sinks left at L = 4 um) bring ss_hot to 3.5 degrees and tt to 2.4 degrees (code 255). We did not keep it, because the keep-alive ratio then moves by 2 % over the corners and the output common mode at ss_hot would pass 20 mV.
- Every NMOS unit at W = 60 um, L = 2 um (same area, lower Vdsat) gives 4.8 degrees at ss_hot and 2.9 at tt. The larger drain and overlap capacitance eats the gain.

Candidates are a bus level that holds up when hot (a booster whose Vgs tracks the sinks' Vdsat), or folding sinks at W = 15 um, L = 2 um fed from their own reference diode (5 uA more supply current), with their flicker noise checked against the noise row.
- Boosters at W = 30 um in place of 180 um, same 3 uA. The higher Vgs lifts the bus from 0.29 V to 0.38 V at
  ss_hot (0.35 V to 0.42 V at tt), so the folding sinks keep 0.31 V of drain voltage. Rs went from l = 47.4 to
  l = 45 to bring f0 back to 1.01 MHz at tt, and the Q = 2 code moved from 61 to 62. Kept. On the schematic
  (`signoff sim` of resp at every corner), Q at F = 55 reads 2.00 at tt, 2.36 at ss_hot, 2.05 at ss_cold and
  1.79 at ff_cold, against 2.00, 2.55, 1.99 and 1.76 before. Q at F = 167 reads 2.03, 2.75, 2.06 and 2.10,
  against 2.21, 4.11, 1.94 and 2.23.

## Status

The Q row at the 1 MHz code is met at every corner. Q at the 3 MHz code is still 2.75 at ss_hot after three
recorded attempts, against 2.4, and stays open with that figure.
