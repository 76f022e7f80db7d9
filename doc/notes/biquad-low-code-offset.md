# Biquad: mismatch offsets take over at the lowest codes

## Failure

Every mismatch sample of the sweep bench stops at F = 1. The low-pass phase of that code has not fallen by
90 degrees at the end of its sweep (145 kHz), so the bench gives no pole frequency and the monotonic row over
mismatch has no figure.

## Cause

On the schematic at tt, in the first fixed-seed sample of `signoff sim signoff/khn_biquad.toml sweep --corner tt
--samples 2`, the low-pass phase at F = 1 starts at −0.08 degrees at 7.2 kHz and reaches only −1.7 degrees
at 145 kHz. Without mismatch the same code runs from −9.5 to −161 degrees. The operating points of that
sample read these differential DC outputs:

| F | HP (mV) | BP (mV) | LP (mV) |
|---|---|---|---|
| 1 | −112 | −105 | +173 |
| 3 | −111 | −104 | +171 |
| 55 | −15 | −24 | +25 |

Mismatch in the loads, keep-alive sinks and folding sinks gives offset currents that the code does not divide.
The DC loop of the filter balances them with the divided transconductance, so the offsets grow as 1/F. At
F = 1 the inputs of the integrators sit near the end of their linear range and the response no longer comes
from the integrators. The CMFB sense pairs are small (1.5 by 0.35 um), but on a scratch copy with pairs of 16
times the area the phase at F = 1 still read −2.9 degrees at 145 kHz, so they are not the cause.

## Status

Open. F = 1 lies below the specified span (110 kHz is near F = 6 at tt), but the monotonic row counts every
code. Lower offset currents (larger undivided devices, at some cost in area and capacitance) are the
candidates. The bench was not changed.
