# Transconductor: output resistance set by the CMFB

## Failure

The first cut had R_out = 1.4 MOhm per side at tt, against at least 5 MOhm.

## Cause

The CMFB sense pairs drove their drain currents straight into the outputs. Each output carried two short-channel sense halves with gds of 0.34 uS each, which swamped the cascoded PMOS load and the regulated NMOS cascode.

## Fix

The sense halves now steer into the regulated output buses (the sources of the output cascodes) instead of the outputs. The buses sit under 140 Ohm, so the sense drains no longer load the output, and the CM correction still reaches the output through the cascode. Every bus now sinks 7.5 uA, of which the CMFB supplies 2.5 uA, so each cascode still runs at 5 uA. The reference halves of the pairs were moved to the dump buses for the same drain voltage (see Transconductor: output common-mode offset).

R_out is now 56 MOhm per side at 1 kHz at tt and 24 MOhm at ss_cold. The extra CMFB path through the bus adds the bus pole to the CM loop, which set the CMFB margin of the three cells on the high-pass node (see Transconductor: CM loop of three cells on the high-pass node).
