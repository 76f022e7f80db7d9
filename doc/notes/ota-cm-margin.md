# Transconductor: CM loop of three cells on the high-pass node

## Failure

With the sense pairs steering into the buses and G_cm near 20 uS, three transconductors sharing one 0.25 pF node had 54 degrees of CM phase margin at tt (all three sense paths broken together), against the 60 degrees we want.

## Cause

The CM correction current passes through the regulated cascode, so the bus pole (about 35 MHz, see Transconductor: booster loop margin) is a second pole of the CM loop. The three-cell loop crossed at 34 MHz, too close to it.

## Fix

All six devices of each sense pair are now the same pfet_01v8_lvt unit, W = 1.5 um and L = 0.35 um. G_cm drops to about 16 uS per side, and the sense gates load the high-pass node with about 9 fF each. The three-cell loop crosses at 16 to 21 MHz with 66 degrees at tt, 67 at ss_cold, 66 at ss_hot and 61 at ff_cold. One cell on 3.35 pF crosses at 0.70 to 0.80 MHz with 88 to 89 degrees.
