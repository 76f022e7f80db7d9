# Model: excess phase as a delay

The Verilog-A model first carried each transconductor's excess phase as a first-order lag, with the time
constant taken from the phase of khn_ota's transconductance at 1 MHz. It missed model_fp at the top code.

## Symptom

`signoff sim signoff/khn_biquad.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, lag measured at
code 255, then at code 128:

| Lag taken at | tt | ss_hot | ss_cold | ff_cold | worst code |
|---|---|---|---|---|---|
| code 255 | 7.58 % | | | | F = 255, model low |
| code 128 | 4.04 % | 6.48 % | 2.55 % | 2.31 % | F = 255 at tt and ss_hot, model low |

Up to F = 167 the model stayed within 2.7 % at every corner. At F = 255 and tt the model's low-pass peak stood
3 dB above the transistors' (12.3 against 9.3 dB at 5.1 MHz) while the phases of the three outputs agreed
within 0.6 degrees up to 3.6 MHz.

## Cause

Each part of the filter matched the model on its own at tt (scratch decks, not kept):

- khn_ota at code 255 integrating onto its MIM, lead resistor and loads, against the model's integrator with
  the lag of code 255: phase within 0.3 degrees and gain within 2 % up to 4 MHz.
- Gm1 to Gm3 on the summing resistor with Gm4's input as load, against the model with the lag of code 128:
  phase within 0.5 degrees up to 4 MHz.
- The reverse transfer of khn_ota (output voltage to input current) is 1.5e-10 S at 1 MHz, against an input
  admittance of 1e-6 S, so the stages do not interact through it.

What the parts did not show is the magnitude of the transconductance above the loop's crossover. At 10 MHz
khn_ota's transconductance at code 255 has fallen by 2.4 % with 31.6 degrees of lag, where a first-order lag
with the same phase at 1 MHz falls by 12.5 %. The excess phase of khn_ota is close to a delay. The lag cut the
model's loop gain near 5 MHz and raised its Q, which put the top codes low. Scans of the lag time constant in
the model showed the transistor filter behaving as if the lag were about 0.6 times the measured one at ss_hot
and 0.75 times at tt.

A code-independent feedthrough capacitance from input to output (75 fF, fitted with the lag from codes 6 and 255) was also
tried, and moved F = 255 further off (11.5 % at tt).

## Fix

The excess phase is a first-order all-pass, (1 - s·tau/2)/(1 + s·tau/2), whose phase at 1 MHz matches
khn_ota's at code 128 (the fixed code of Gm1 and Gm2) and whose gain is one. The same command, with the
sweep of every sampled code widened to 5 kHz to 40 MHz, then read:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fp_err_pct | 0.91 % | 0.74 % | 1.79 % | 3.37 % |
| worst code | F = 167 | F = 255 | F = 255 | F = 167 |

The model's Q was compared with the transistors' at tt only: 1.97 against 1.94 at F = 55 and 1.74 against
1.77 at F = 167, from the band-pass half-power points of the model bench's decks.

The excess phase still depends on the code: at tt and 1 MHz khn_ota lags by 2.29 degrees at code 55, 2.95 at
code 62, 2.33 at code 128 and 3.17 at code 255, and leads by 7.1 degrees at code 6, where a current that the
ladder does not divide reaches the output. The model keeps one lumped value.

## Large-signal fit

The tanh range was first the limiting current at the ends of a DC sweep to ±0.8 V over the transconductance,
with a check that the transfer had flattened there (end slope under a tenth of gm). At ss_cold the current of
khn_ota at full code still rose with about 20 uS of slope at 0.8 V (9.0 uA at 0.4 V, 13.3 uA at 0.8 V), so the
bench failed that corner in `make records`. The range is now fitted where the odd part of the transfer has
compressed by 10 %, as a tanh does at 0.584 times its range, which every corner reaches (211 mV at tt, 173 at
ss_hot, 179 at ss_cold and 149 at ff_cold). The model's low-pass THD at 100 mVpp and 100 kHz moved from -56.9
to -62.2 dBc at tt with it, against -70.8 dBc on the transistors.

## The planted MSB fault

The fault that swaps the gates of khn_cdn's MSB switch pair also moves Gm1 and Gm2, which sit at code 128, to
code 0, so the filter no longer closes its loop. The model bench then stopped at the filter's pole, and later
at ss_hot on the transconductance of code 128, which was not positive, and printed nothing, which the fault check takes as a
crash and not a catch (clean-clone CI run of 3d8600e and the faults run before it). The bench now prints the
division ratios of the DC code sweep as a stage of their own, and a failed measurement in the AC and filter
stage withholds only that stage's figures. Under the fault the ratio at code 128 reads 9e-11, 2e-10, -3e-11
and 0 at tt, ss_hot, ss_cold and ff_cold, which fails model_half_scale, and model_fp gives no figure (a
scratch copy with the patch, `signoff sim signoff/khn_biquad.toml model` at the four corners).

## The pole that the all-pass left out

### Symptom

With three ladder units on the MSB leg of each divider and the lead's MOS part at L = 1.3 (design note on f0
stepping down), the model bench in `signoff run signoff/khn_biquad.toml` at 07cdabc read model_fp 9.28 % at
ss_hot and 7.44 % at ss_cold, the model high at F = 255 (4.70 against 4.30 MHz at ss_hot). Before those two
changes it read 4.52 % at ss_hot (`signoff sim` of the model bench at tt and ss_hot at 71acfb5).

### Cause

On scratch copies of the model deck at ss_hot, F = 255 moved from 4.21 to 4.70 MHz as the lead went from 8.67
to 10.0 kOhm (the two revisions' values), and by under 2 % as tau went from 10 to 15 ns. The top code sits where
the lead's zero and the transconductors' lag nearly cancel, so a small error in either moves it far. The
all-pass kept gm's magnitude flat, but khn_ota's gm falls as a first-order pole would: in the model bench's AC
run at ss_hot and code 128, the fall against 1 kHz gives a pole of 8.8 to 9.0 ns at every frequency from 1 to
10 MHz, and the lag left after the pole is a delay of 3.5 to 3.7 ns over the same range. At code 255 the same
fit gives 9.0 and 4.3 to 4.4 ns.

### Fix

The model runs each drive through the all-pass and then a first-order pole, and the bench reads the pole from
gm's fall in magnitude at 1 MHz and gives the lag left over to the all-pass. `signoff sim
signoff/khn_biquad.toml model` at the four corners at 4ccc986:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fp_err_pct | 0.35 % | 0.74 % | 4.63 % | 1.10 % |
| worst code | F = 110 | F = 255 | F = 255 | F = 255 |
| delay tau | 2.55 ns | 3.48 ns | 2.81 ns | 1.47 ns |
| pole taup | 4.41 ns | 9.03 ns | 5.66 ns | 2.93 ns |

Fitting at 5 MHz in place of 1 MHz, tried on scratch copies, gave 5.60 % at ss_cold and no fit at ff_cold,
where gm's magnitude no longer falls there. ss_cold keeps the least margin. The model still takes the excess
phase of code 128 for every code; at ss_hot the lag at 1 MHz is 4.43 degrees at code 64, 4.50 at 128, 5.07 at
127 and 4.81 at 255 (scratch AC runs of khn_ota).
