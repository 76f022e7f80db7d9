# Long records from the model

The sweeps over every code and the distortion runs are too long for CI on the transistors, so we run them on
the Verilog-A model (model/khn_biquad.va). At each corner the model takes the parameters that the model bench
(benches/model.tcl) draws from khn_ota's extracted layout, khn_bias and the filter's passives, and it sits in
the same khn_drive fixture as the benches (1 kOhm sources, 0.1 pF loads). Every record is therefore the
model's. The model has a tanh input stage and one lumped excess phase per transconductor, so its large-signal
and high-frequency figures describe the model and not the transistors.

`make records` runs the model bench at tt, ss_hot, ss_cold and ff_cold, then records/code_map.tcl,
records/q_word.tcl and records/thd.tcl, and draws the plots. Every model figure below comes from
`make records` at 2a25c34 unless marked otherwise. That run took 7.7 minutes of wall time on two cores, and
the model bench was about 5 minutes of it.

| Table | Contents | Plot |
|---|---|---|
| model_code_map.txt | f0 and Q at every F code, Q code 62 | doc/img/model_code_map.png |
| model_q_word.txt | Q at every Q code, F = 6, 55 and 167 | doc/img/model_q_word.png |
| model_thd.txt | low-pass THD and gain over amplitude and frequency, F = 55, Q code 62 | doc/img/model_thd.png |

The model bench failed at ss_cold, so no record has a figure at that corner (see below).

## f0 and Q over the F word

Each code gets one AC sweep at 200 points a decade from 1 kHz to 40 MHz. f0 is where the low-pass phase has
fallen 90 degrees, and Q comes from the band-pass peak and its half-power points.

| Corner | f0 span (F = 1 to 255) | Q range over F | Q at F = 6, 55, 167, 255 | Backward f0 steps |
|---|---|---|---|---|
| tt | 24.12 kHz to 5.528 MHz | 1.501 (F = 242) to 2.041 (F = 12) | 2.03, 1.97, 1.67, 1.52 | 0 |
| ss_hot | 15.91 kHz to 3.898 MHz | 1.833 (F = 1) to 3.082 (F = 255) | 2.07, 2.14, 2.20, 3.08 | 0 |
| ff_cold | 35.93 kHz to 6.775 MHz | 1.442 (F = 255) to 2.071 (F = 11) | 2.06, 1.98, 1.68, 1.44 | 0 |

At the model bench's six codes these f0 are within 0.28 % of the bench's own model f0, which it compares with
the transistors (within 0.91 % at tt, 0.74 % at ss_hot and 3.37 % at ff_cold in this run). F = 0 gives no
figure at any corner, because its division ratio is about 3e-11 and the low-pass phase is already 95 to 115
degrees down at 1 kHz.

![f0 and Q over the F word](../img/model_code_map.png)

Figure: f0 (log axis) and Q over the F word at Q code 62, from the model with the model bench's parameters,
`make records` at 2a25c34. ss_cold has no curve.

## Q over the Q word

Each Q code gets one AC sweep at 2000 points a decade from a quarter to four times the model bench's model f0
at that F code.

| F, corner | Q at Q code 0 | 31 | 62 | 124 | 248 | Lowest Q with a figure |
|---|---|---|---|---|---|---|
| 6, tt | 66.4 | 3.90 | 2.03 | 1.04 | 0.523 | 0.509 (code 255) |
| 6, ss_hot | 70.9 | 3.99 | 2.07 | 1.05 | 0.531 | 0.516 (code 255) |
| 6, ff_cold | 67.0 | 3.93 | 2.06 | 1.06 | 0.535 | 0.520 (code 255) |
| 55, tt | 49.3 | 3.76 | 1.97 | 0.995 | 0.486 | 0.471 (code 255) |
| 55, ss_hot | unstable | 4.43 | 2.14 | 1.04 | 0.491 | 0.476 (code 255) |
| 55, ff_cold | 39.1 | 3.73 | 1.98 | 1.02 | 0.502 | 0.487 (code 255) |
| 167, tt | 25.8 | 3.22 | 1.67 | 0.747 | none | 0.420 (code 171) |
| 167, ss_hot | unstable | 5.62 | 2.20 | 0.853 | none | 0.451 (code 178) |
| 167, ff_cold | 16.5 | 3.08 | 1.68 | 0.810 | none | 0.399 (code 193) |

Q falls monotonically over the word in every column. At F = 6 and 55 it follows roughly 124 divided by the code,
and at code 0 it is set by the transconductors' output resistance and excess phase instead of Gm3.

![Q over the Q word](../img/model_q_word.png)

Figure: Q (log axis) over the Q word at F = 6, 55 and 167, from the model with the model bench's parameters,
`make records` at 2a25c34. ss_cold has no curves.

## Low-pass distortion

Each case is a transient with 2000 points a period, 20 us (at least two periods) to settle and a record of four
whole periods, and THD counts harmonics 2 to 10 of the differential low-pass output.

| Input | tt | ss_hot | ff_cold |
|---|---|---|---|
| 25 mVpp, 100 kHz | -81.2 dBc | -74.3 dBc | -85.3 dBc |
| 50 mVpp, 100 kHz | -69.1 dBc | -62.1 dBc | -73.2 dBc |
| 100 mVpp, 100 kHz | -56.9 dBc | -49.7 dBc | -61.0 dBc |
| 200 mVpp, 100 kHz | -44.0 dBc | -36.3 dBc | -48.4 dBc |
| 400 mVpp, 100 kHz | -28.9 dBc | -21.1 dBc | -33.8 dBc |
| 100 mVpp, 10 kHz | -77.9 dBc | -71.8 dBc | -81.6 dBc |
| 100 mVpp, 20 kHz | -71.8 dBc | -65.7 dBc | -75.6 dBc |
| 100 mVpp, 50 kHz | -63.7 dBc | -57.3 dBc | -67.5 dBc |
| 100 mVpp, 200 kHz | -47.7 dBc | -37.6 dBc | -53.1 dBc |
| 100 mVpp, 500 kHz | -44.8 dBc | -55.6 dBc | -42.9 dBc |
| 100 mVpp, 1 MHz | -47.3 dBc | -58.9 dBc | -56.2 dBc |

THD rises by 12 to 15 dB for each doubling of the input, close to the 12 dB of a third-order term. Toward DC it falls by
about 20 dB a decade, because there the loop makes Gm2's tanh undo Gm1's, which is the same stage at the same
code. At tt, 500 and 2000 points a period and reltol 1e-5 and 1e-7 moved five of these cases by at most 0.15 dB.

![Low-pass THD](../img/model_thd.png)

Figure: low-pass THD over input amplitude at 100 kHz (left) and over frequency at 100 mVpp (right), F = 55,
Q code 62, from the model with the model bench's parameters, `make records` at 2a25c34. ss_cold has no curve.

## Where the model and the transistors part

The transistor figures here come from the clean-clone CI run of 65b937b (README), and nothing in these records
was simulated on transistors.

- THD at 100 mVpp and 100 kHz is -70.8 dBc at tt and -56.7 dBc at ss_hot on the transistors, and -56.9 and
  -49.7 dBc on the model. The model's tanh stage (a linear range of 157 mV at tt, from the limiting current)
  has no degeneration, so the model's THD is 14 dB worse at tt and 7 dB worse at ss_hot, and its THD records
  should not be read as the macro's.
- Q at F = 55 is 1.94 at tt and 2.35 at ss_hot on the transistors, and 1.97 and 2.14 on the model. At F = 167 it
  is 1.78 and 2.60 on the transistors, and 1.67 and 2.20 on the model. The model takes one excess phase per
  corner at code 128 (6.5 ns at tt, 11.4 ns at ss_hot, 4.3 ns at ff_cold), while the transistors' lag depends on
  the bits that are set (design note on Q rising with the frequency code), so the model's Q is low at ss_hot.
- The model has no backward f0 step at any corner, while the sweep bench counts 9 at tt and 27 at ff_cold on
  the transistors. The model's division ratios come from DC currents and its lag does not depend on the code, so
  the model can't stand in for the sweep bench on steps.

## Odd behaviour of the model

- Q at the top F codes moves with the corner. At tt and ff_cold it falls from about 2.04 near F = 12 to 1.50 and
  1.44, because the zero of each lead resistor with its MIM (8.6 MHz at tt) adds more lead than the excess phase
  takes away. At ss_hot the excess phase wins, and Q climbs from 2.30 at F = 200 to 3.08 at F = 255.
- At ss_hot the low-pass phase rises by 180 degrees instead of falling at Q codes 0 and 1 (F = 55) and 0 to 9
  (F = 167), so the model's poles lie in the right half-plane and it would oscillate there. The next codes,
  2 at F = 55 and 10 at F = 167, have a peak too sharp for the sweep (fewer than five points between the
  half-power points, so Q above about 170), and they are written as none.
- At F = 167 the band-pass response hardly falls above f0, because the lead resistors' zero lies only 2.6
  times higher, so at low Q it no longer falls 3 dB on the high side within four times f0. Q codes 172 and
  above at tt, 179 at ss_hot and 194 at ff_cold have no half-power Q, and from Q code 245 at tt the band-pass
  magnitude still rises at the end of the sweep. The half-power Q at F = 167 also reads below that at F = 6
  over the word at tt and ff_cold (1.67 against 2.03 at code 62 and 0.75 against 1.04 at code 124, tt). A copy
  of the tt card with the lead resistance at 1 Ohm, run by hand at 2a25c34 and not part of `make records`, gives
  Q code 200 at F = 167 a half-power Q of 1.07 and Q code 124 one of 2.65. The transistor filter has the same
  lead resistors, but it was not swept here.

## Failures and what was not run

- The model bench fails at ss_cold, in this run and in a repeat of that corner alone:
  `model: ota_large.dat: the sweep to -0.8 V does not reach limiting`. There the large-signal current of
  khn_ota at full code keeps rising beyond 0.4 V of input (9.0 uA at 0.4 V, 13.3 uA at 0.8 V), with an end
  slope of about 20 uS against the 8.6 uS (a tenth of the transconductance) that the limiting check in
  meas/model.tcl allows. No model card is written, so every ss_cold column of every table is none. The fault
  is in the model bench's large-signal fit or in khn_ota at that corner, and it was not worked round here.
- `make records` lets the rule go on past a failed model bench, so that the failure is written in the tables,
  and make reports that error as ignored.
- Only the four sign-off corners were run, without mismatch samples. THD was run only at F = 55 and Q code 62.
