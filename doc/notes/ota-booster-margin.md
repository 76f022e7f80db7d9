# Transconductor: booster loop margin

## Failure

The regulated cascodes of the divider buses had 40 degrees of phase margin at tt (Tian probe between bo and bg, outputs on 3.35 pF), against the 60 degrees we want.

## Cause

The bus node carries the ladder, and through the ladder resistance most of its 1 pF of gate capacitance appears at the bus below a few MHz. With the cascode at 5 uA (gm about 105 uS), the bus pole lies near 35 MHz, while the booster alone crossed at 37 MHz. Narrower boosters, less booster current and a Miller capacitor from the bus to the booster output moved the margin by a few degrees only.

## Fix

Each booster output carries a 7 um by 7 um cap_mim_m3_1 (about 100 fF) to VSS. The crossover drops to 16 MHz with 65 degrees at tt, 66 at ss_cold, 64 at ff_cold and 66 at ss_hot.

## Open

The bus impedance is 131 Ohm at DC but 410 Ohm at 1 MHz and about 1.9 kOhm at 5 MHz at tt (2.5 kOhm at ss_cold), against 200 Ohm up to 5 MHz. DC division is unaffected (no backward step at any corner run), but the divided current gains phase error at high frequency. Closing this needs more cascode current or a lighter bus, and both cost power or ladder matching.
