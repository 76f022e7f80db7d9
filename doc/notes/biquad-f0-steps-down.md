# Biquad: pole frequency steps down at high codes

## Failure

The sweep bench at tt on the schematic found five codes whose pole frequency is below that of the code below:
192, 208, 224, 240 and 248 (the steps 191 to 192 and 223 to 224 read 3.437 to 3.427 MHz and 4.068 to
4.047 MHz on the finer resp grid). One transconductor alone, swept at DC over all 256 codes, has no backward
step and a smallest step of 0.68 LSB.

## Cause

At DC each divider bus sits at about 130 Ohm, under 1 % of the ladder's R. The booster loops are compensated
for 60 degrees at about 16 MHz, so on a scratch bench of one transconductor at tt the bus impedance rose to
0.4 kOhm at 1 MHz and 1.9 kOhm at 5 MHz, 2 to 11 % of R. The design review's nodal solve of the ladder already
gives 8 backward steps at 2 %. The ladder's own delay (see the note on Q rising with code) adds a
code-dependent phase on top.

## Status

Open. With the 4.2 kOhm lead resistors and the Q code at 61 (see the note on Q rising with code) the sweep at tt
on the schematic finds four backward codes, 225, 233, 241 and 249, all above 4.38 MHz and each below 0.4 %. The other
corners find 3 (ss_hot), 5 (ss_cold) and 20 (ff_cold), all above 3.5 MHz. The monotonic row counts every
code, so it is still missed. A faster bus (lower ladder capacitance on the bus, or
more cascode current) or a higher ladder R relative to the bus impedance are the candidates. The noise work
showed that a higher ladder R alone costs transconductance at the folding node (see the transconductor noise
note).

With the boosters at W = 30 um, which take gate capacitance off the buses (see the note on excess phase), the
sweep on the schematic (`signoff sim` of sweep at every corner) finds 4 backward codes at tt, none at ss_hot,
6 at ss_cold and 19 at ff_cold, against 4, 3, 5 and 20 before. The lighter bus alone does not close the row.
