# Transconductor: smallest DC step of the code

## Failure

The code_min_step row asks for a smallest nominal DC step of 0.6 LSB in one transconductor, where one LSB is
the full-scale current over 255. The codes bench on the extracted transconductor reads 0.53 LSB at ff_cold,
0.72 at tt, 0.81 at ss_hot and 0.74 at ss_cold (clean-clone CI run of 270efaf). At ff_cold the smallest
steps are at codes 16 (0.529) and 241 (0.530), then 32, 8, 249 and 225 (0.57), and the largest at code 1
(1.61 LSB), so the weight of a bit depends on the other bits.

## Cause

The divider is exact only while its out and dump buses stay at the same voltage. Each bus is the source of a
regulated cascode with an impedance Z = 1/(gm_c·(1 + A)). With signal current on the buses, the two bus
voltages differ by Z·(2α − 1)·i, and the ladder conductance G_od(k) between out and dump returns a current
G_od(k)·Z·(2α − 1)·i from out to dump. The error depends on the code through both factors.

We measured Z and the ladder unit on a scratch copy of the codes fixture (schematic, op and a 1 A ac current
into busp and then dumpb at 1 kHz, code 241):

| Quantity | tt | ff_cold |
|---|---|---|
| Z of busp | 122 Ohm | 119 Ohm |
| Z of dumpb | 123 Ohm | 122 Ohm |
| booster gain v(bo)/v(busp) | 76 | 82 |
| cascode gm, current | 106 uS, 4.97 uA | 101 uS, 3.96 uA |
| booster gm, gds, current | 62.8 uS, 0.77 uS, 2.56 uA | 58.9 uS, 0.68 uS, 1.94 uA |
| ladder unit (1/gds at the operating point) | 30.0 kOhm | 17.2 kOhm |
| Z/R | 0.41 % | 0.69 % |

The booster gain is set by the booster's own gds (the load adds 0.04 uS), and the ladder unit has the
lowest resistance at ff_cold, which makes that corner the worst.

A nodal solve of one ladder with uniform units and Z on both buses predicts the bench. With the ff_cold
values it gives code 16 at 0.539 LSB, 241 at 0.548, 32 at 0.575, 8 at 0.577 and code 1 at 1.595. Over all
255 steps it differs from the extracted codes bench by 0.006 LSB rms and 0.017 LSB at most. With the tt
values it gives 0.731 (code 16) and 1.347 (code 1), against 0.723 and 1.356 measured.

The same solve at ff_cold gives the smallest step against Z, with R unchanged:

| Z | 125 Ohm | 110 Ohm | 100 Ohm | 90 Ohm | 80 Ohm | 60 Ohm |
|---|---|---|---|---|---|---|
| smallest step | 0.525 | 0.581 | 0.619 | 0.657 | 0.695 | 0.771 |

Z must therefore fall under about 100 Ohm at ff_cold, or R must rise by as much. Equal impedance on both buses
is the best case. With the dump bus ideal and 119 Ohm on the out bus the smallest step reads 0.52, and with
180 Ohm on the dump bus 0.30. A higher R costs ladder delay and transconductance at the fold node (see the
note on f0 stepping down), so we worked on Z.

## Attempts

Each attempt changes all four buses alike, in the schematic and in the layout's device table, and is measured
on the extracted transconductor after `make all` with `signoff sim signoff/khn_biquad.toml BENCH --corner
ff_cold --samples 0`. On the unchanged design the same cmloop command reads bus_pm 50.7 degrees.

| Attempt | Z at ff_cold (schematic, scratch deck) | codes, ff_cold | bus_pm, ff_cold | Cell area | Kept |
|---|---|---|---|---|---|
| unchanged | 119 Ohm | 0.529 LSB | 50.7 deg | 0.0250 mm2 | |
| 1, boosters W = 45 um, L = 3 um | 76 Ohm | 0.698 LSB | −3.7 deg | 0.0276 mm2 | no |
| 2, cascoded boosters | 9.6 Ohm | 0.961 LSB | 25.5 deg | 0.0273 mm2 | no |
| 3, as 2, with bus cascodes at W = 40 um | not run | 0.967 LSB | 36.2 deg | 0.0278 mm2 | no |

1. Longer boosters. The booster gds falls little up to L = 2 um (0.52 uS at W = 60, L = 2, Z 99 Ohm) and
   more at L = 3 to 4 um. At W = 45 um, L = 3 um the bus stays within 7 mV of its level at ff_cold and ss_hot, and
   the scratch deck reads Z = 76 Ohm at ff_cold and 79 Ohm at ss_hot. Each booster gate then carries 0.62 pF
   instead of 0.06 pF, and the booster loops at ff_cold lose all margin: bus_pm reads −3.7 degrees (output
   bus at F = 0) and the high-pass common-mode loop −72.7 degrees. Not kept.
2. A booster cascode. Each booster drives its output through an nfet_01v8_lvt W = 10 um, L = 0.5 um, whose
   gate hg sits on a standard-VT diode (W = 0.5 um, L = 4 um) fed with 1 uA from a copy of the booster load.
   hg reads 0.78, 0.81, 0.88 and 0.83 V at ff_cold, tt, ss_hot and ss_cold, and the booster drain 0.25 to
   0.38 V. The bus rises by 10 to 14 mV, from the booster's lower drain voltage. Z falls to 9.6 Ohm at ff_cold,
   11 at tt, 27 at ss_hot and 37 at ss_cold, and the codes bench reads 0.961 LSB at ff_cold. The output-bus
   loops of Gm4 and Gm5 at F = 0 fall to 25.5 degrees. Their Tian loop gain has the same magnitude as before
   up to the 63 MHz crossover, but its phase lags by 16 degrees at 40 MHz, 24 at 63 MHz and 33 at 100 MHz.
   We read the lag as a pole near 140 MHz at the booster drain, set by the cascode's gm at the 2 uA booster
   current (weak inversion, so it hardly changes with W) and by the booster's own drain capacitance.
   Cascodes of W = 4 um and 2 um read 27.2 and 27.5 degrees. Not kept.
3. Attempt 2 with cascodes of W = 4 um, and the four bus cascodes (xcp, xcn, xcda, xcdb) widened from 10 to
   40 um, which raises their gm and lowers the booster crossover through the larger gate. bus_pm reads 36.2
   degrees at ff_cold (36.1 with the pins unloaded) and 35.6 at tt, with cm_offset 7.8 and 1.2 mV. Not kept.

A codes run took 157 to 196 s of CPU (2 min 39 s to 3 min 18 s of wall time) and a cmloop run 105 to 113 s
of CPU in two processes (58 to 77 s of wall time). Every attempt also grows the cell past the 0.025 mm2
planned for the transconductor.

## Status

Open, and the design is unchanged. The cause is settled. A cascoded booster closes the row with a wide margin,
but its extra pole must move well above the 63 MHz crossover, or the output-bus loops must cross lower,
before it can be kept. More booster current raises that pole but also the bus level and the power, and a lower crossover
needs the booster compensation reworked together with the overload shunts.
