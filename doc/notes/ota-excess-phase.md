# Transconductor: excess phase grows at ss_hot

## Failure

The short-circuit transconductance lags by 1.3 degrees at 1 MHz at tt (code 55) but by 5.0 degrees at ss_hot. At code 255 the figures are 2.6 and 5.1 degrees. The Q of the filter follows the excess phase of its integrators, so this spread counts against the Q row, which the lead resistors can only correct for one corner.

## Cause

At code 255 and ss_hot, 3.1 of the 5.1 degrees come from the fold node and the rest from the ladder and the bus impedance (about 2 degrees at every corner). At ss_hot the buses sit at 0.29 V, so the folding sinks keep 0.235 V of drain voltage against 0.144 V of Vdsat. Near the edge of saturation the Cgd of each sink (nfet_01v8_lvt W=30 L=4) rises from 7.9 fF at tt to 46 fF, and the fold node works into a ladder resistance that is also about 1.6 times higher when hot.

## Status

Not fixed yet. Tried in simulation:

- Folding sinks and the NMOS reference at W = 15 um, L = 2 um (keep-alive sinks left at L = 4 um) bring ss_hot to 3.5 degrees and tt to 2.4 degrees (code 255). We did not keep it, because the keep-alive ratio then moves by 2 % over the corners and the output common mode at ss_hot would pass 20 mV.
- Every NMOS unit at W = 60 um, L = 2 um (same area, lower Vdsat) gives 4.8 degrees at ss_hot and 2.9 at tt. The larger drain and overlap capacitance eats the gain.

Candidates are a bus level that holds up when hot (a booster whose Vgs tracks the sinks' Vdsat), or folding sinks at W = 15 um, L = 2 um fed from their own reference diode (5 uA more supply current), with their flicker noise checked against the noise row.
