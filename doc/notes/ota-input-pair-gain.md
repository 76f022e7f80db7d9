# Transconductor: input pair short of G_u

## Failure

The first khn_ota netlist gave G_u = 69.5 uS at tt (DC code sweep, outputs held at VCM, ±10 mV differential input) against a target of about 97 uS. The pair was pfet_01v8_lvt W=120 L=0.35 with its n-well at VDD and 15.7 kOhm of res_high_po between the sources.

## Cause

Two effects, both missing from the hand calculation G_u = 1/(Rs + 1/gm):

- Body effect. With the well at VDD and the sources moving with the signal, gmb (about 0.2 gm in moderate inversion) adds to the source-side conductance and takes part of the drive.
- Output conductance. At L = 0.35 um the pair has gds = 25 uS against gm = 330 uS. The drain works into the ladder input resistance (about 28 kOhm at a 0.35 V bus), so the term gds·(Rs + R_ladder) adds roughly 0.9 to 1 + gm·Rs and cuts G_u by a fifth.

## Fix

- Each input device sits in its own n-well tied to its source.
- The channel is L = 0.5 um (W = 160 um), which brings gds down to 16 uS at the same gm/Id.
- The degeneration resistor is now 11.3 kOhm (res_high_po w=1.41 l=48), trimmed in simulation.

G_u is now 94.7 uS at tt, 85.5 uS at ss_cold, 107.8 uS at ff_cold and 75.2 uS at ss_hot (DC code sweep). The cost is gm·Rs near 1.9 rather than 3, so gm carries more of the spread than the design equations assumed. The larger pair also loads the driving node with about 96 fF per input for differential signals (12 fF common mode), which counts against the high-pass node.
