# Long records

The sweeps over every code, the distortion runs and the kick over the Q word are too long for CI. The first
three run on the Verilog-A model (model/khn_biquad.va) and the last on the transistors. At each corner the
model takes the parameters that the model bench (benches/model.tcl) draws from khn_ota's extracted layout,
khn_bias and the filter's passives, and it sits in the same khn_drive fixture as the benches (1 kOhm sources,
0.1 pF loads). The model has a tanh input stage and one lumped excess phase, so its large-signal and
high-frequency figures describe the model and not the transistors.

| Table | Contents | Made by | Plot |
|---|---|---|---|
| model_code_map.txt | f0 and Q at every F code, Q code 62, model | `make records` | doc/img/model_code_map.png |
| model_q_word.txt | Q at every Q code, F = 6, 55 and 167, model | `make records` | doc/img/model_q_word.png |
| model_thd.txt | low-pass THD and gain over amplitude and frequency, F = 55, Q code 62, model | `make records` | doc/img/model_thd.png |
| kick_q_ff_cold.txt | kick recovery over the Q word at F = 255 and ff_cold, transistors | `make record-kick-q` | |
| f0_code_transistors.txt, response_tt.txt, f0_iref.txt | the datasheet's transistor tables | `make plots` | doc/img/f0_code.png and others |

`make records` runs the model bench at tt, ss_hot, ss_cold and ff_cold, then records/code_map.tcl,
records/q_word.tcl and records/thd.tcl, and draws the plots. The model figures below come from `make records`
at dbf27e2, which took 9.6 minutes of wall time on two cores while other simulations shared the machine.

## f0 and Q over the F word

Each code gets one AC sweep at 200 points a decade from 1 kHz to 40 MHz. f0 is where the low-pass phase has
fallen 90 degrees, and Q comes from the band-pass peak and its half-power points.

| Corner | f0 span (F = 1 to 255) | Q range over F | Q at F = 6, 55, 167, 255 |
|---|---|---|---|
| tt | 24.1 kHz to 5.53 MHz | 1.50 (F = 242) to 2.04 (F = 12) | 2.03, 1.97, 1.67, 1.52 |
| ss_hot | 15.9 kHz to 3.90 MHz | 1.83 (F = 1) to 3.08 (F = 255) | 2.07, 2.14, 2.20, 3.08 |
| ss_cold | 18.6 kHz to 4.33 MHz | 1.40 (F = 255) to 2.05 (F = 15) | 2.02, 1.97, 1.65, 1.40 |
| ff_cold | 35.9 kHz to 6.78 MHz | 1.44 (F = 255) to 2.07 (F = 11) | 2.06, 1.98, 1.68, 1.44 |

The model has no backward f0 step at any corner. At the model bench's six codes these f0 are within 0.28 % of
the bench's own model f0. F = 0 gives no figure, because its division ratio is about 3e-11 and the low-pass
phase is already 92 to 115 degrees down at 1 kHz.

## Q over the Q word

Each Q code gets one AC sweep at 2000 points a decade from a quarter to four times the model bench's model f0 at
that F code. At F = 6 and 55 Q goes roughly as 124 over the Q code at every corner (2.03 and 1.97 at code 62,
0.52 and 0.49 at code 248, tt), and Q falls monotonically over the word in every column. At code 0 the
transconductors' output resistance and excess phase set Q instead of Gm3.

## Low-pass distortion

Each case is a transient with 2000 points a period, at least two periods to settle and a record of four whole
periods, and THD counts harmonics 2 to 10 of the differential low-pass output. At 100 kHz THD rises by about
12 dB for each doubling of the input, as a third-order term does, from -86.4 dBc at 25 mVpp to -35.8 dBc at
400 mVpp at tt. Toward DC it falls by about 20 dB a decade, because the loop makes Gm2's tanh undo Gm1's.

## Where the model and the transistors part

The transistor figures here come from the clean-clone CI run of 65b937b.

- THD at 100 mVpp and 100 kHz is -70.8 dBc at tt and -56.7 dBc at ss_hot on the transistors, and -62.2 and
  -54.8 dBc on the model. The tanh range is fitted where khn_ota's current has compressed by 10 % (211 mV at
  tt), and a degenerated pair is more linear than a tanh below that, so the model's THD is the worse.
- Q at F = 55 is 1.94 at tt and 2.35 at ss_hot on the transistors, and 1.97 and 2.14 on the model. At F = 167
  it is 1.78 and 2.60 on the transistors, and 1.67 and 2.20 on the model. The model takes one excess phase
  per corner at code 128, while the transistors' lag depends on the bits that are set (design note on the
  model's excess phase).
- The sweep bench counts 9 backward f0 steps at tt and 27 at ff_cold on the transistors, and the model none,
  so the model can't stand in for the sweep bench on steps.

## Odd behaviour of the model

- At ss_hot the model's low-pass phase rises instead of falling at Q codes 0 and 1 (F = 55) and 0 to 9
  (F = 167), so its poles lie in the right half-plane there. The next codes have peaks too sharp for the
  sweep and are written as none.
- At F = 167 the lead resistors' zero lies only about 2.6 times above f0, so at low Q the band-pass response
  does not fall 3 dB on its high side within four times f0, and Q codes from about 172 up have no half-power
  Q. The transistor filter has the same lead resistors, but it was not swept over the Q word.

## What was not run

Only the four sign-off corners were run, without mismatch samples, and THD only at F = 55 and Q code 62.
