# dribiquad datasheet

dribiquad is a fully differential Kerwin-Huelsman-Newcomb gm-C biquad for SKY130, with low-pass, band-pass
and high-pass outputs at once. Five identical digitally controlled transconductors, one floating res_high_po
summing resistor and four 3 pF MIM capacitors make up the filter. The 8-bit word F sets the pole frequency
through the two integrating transconductors, and the 8-bit word Q sets the pole Q through the damping
transconductor. The input and low-pass feedback transconductors are fixed at half scale. Each transconductor
divides its output current with two MOS R-2R ladders, so its gm is linear in the code while its input pair keeps
a fixed bias. The upper four bits of the code also steer the bias of the ladders' output and dump buses, so
each bus carries a share of the bias that follows its share of the signal. Each transconductor's common-mode
loop senses the mean of its output pair, taken at the midpoint of the summing resistor for the high-pass node
and from native source followers for the band-pass and low-pass nodes. The three transconductors on the
high-pass node correct it through their buses, and the two integrators through one node that sets a share of
both loads.

Every figure names the run that made it and says where it comes from:

- transistors: ngspice with the kit's models and junction areas on every device, khn_ota from its extracted
  layout (capacitance only), and the bias, the common-mode detectors, the summing resistor, the MIMs and the
  top-level wiring from their schematics with estimated wire loads
- model: the Verilog-A model model/khn_biquad.va with the parameters that the model bench took at the same
  corner (section Model)

Most transistor figures come from `signoff run signoff/khn_biquad.toml` at 6a1530c, run locally, with the
ladder unit of W = 0.6, L = 2.8 and the lead that follows the ladder. The plots and the tables of the response
over F and of f0 against IREF come from the runs of `make plots` at 27054de, on the revision before (ladder
unit W = 0.84, L = 4, poly lead, Q code 63), and say so. The model's records (Q over the Q word, THD) are from
before the bus bias that follows the code and say so. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 125 C, resistors and MIMs high), ss_cold (1.62 V, -40 C, high)
and ff_cold (1.98 V, -40 C, low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode at VCM within 0.1 V, driven through up to 1 kOhm per side |
| LPP, LPN | output | low-pass output, common mode at VCM, up to 0.1 pF per side |
| BPP, BPN | output | band-pass output, as above |
| HPP, HPN | output | high-pass output, as above |
| F[7:0] | input | pole-frequency word, static CMOS levels |
| Q[7:0] | input | pole-Q word, static CMOS levels |
| PD | input | power-down, active high |
| IREF | input | 10 uA at 27 C into the pin, proportional to absolute temperature; it may stay on in power-down |
| VCM | output | common-mode reference, 0.36·VDD from a resistor string (about 120 kOhm), for the stage that drives INP and INN (gates only) |

## Supply and reference

| Parameter | Value | Run |
|---|---|---|
| supply | 1.62 to 1.98 V | |
| supply power in operation, F = 55, Q code 64 | 1.106 mW at tt (limit 1.2 mW) | signoff run at 6a1530c, local, transistors |
| supply current in power-down | 0.883 uA at ff, 1.98 V, 125 C (limit 10 uA) | signoff run at 6a1530c, local, transistors |
| IREF | 10 uA at 27 C, PTAT, returned to VSS by its source | |
| f0 at F = 55 with IREF at 0.8 and 1.2 times nominal | -9.2 % and +7.2 % at tt, -5.6 % and +3.3 % at ss_hot, -12.2 % and +10.1 % at ff_cold | the runs of `make plots` at 27054de on the revision before, transistors (doc/records/f0_iref.txt) |

f0 follows the reference current, so IREF must be held to its nominal value for the code map below to hold. At
ff_cold with IREF 20 % high, f0 at F = 55 reads 1.387 MHz, above the 1.323 MHz that the untrimmed window
allows.

## Operation

The pole frequency and Q follow

- f0 = sqrt(G2·R/2)·α_F·G_u/(2π·C_n)
- Q = (G2/G3)/sqrt(G2·R/2)

where G_u is the full-scale transconductance of one transconductor, α_F = F/256 the division ratio of the F
word, G2 = G_u/2 the low-pass feedback transconductor, G3 = α_Q·G_u the damping transconductor, R the summing
resistor and C_n the whole integrating node (about 3.35 pF with its loads). The integrators' excess phase and
the lead in series with each MIM move Q. The lead is poly in series with an nfet_01v8 in triode gated
at VDD, 2.3 and 3.2 kOhm at tt (model bench), whose MOS part follows the ladder units that set most of the excess phase
over process, supply and temperature. The Q = 2 code is 64, a single bit of the damping transconductor,
because its low ladder bits add lag at the top F codes. Code 64 keeps Q at the 1 MHz code within 1.6 to 2.4
at the four sign-off corners and at every crossing of the specified supply and temperature ranges (design
note on the crossings). The low-pass and high-pass passband gains are 0 dB, and the band-pass peak gain is Q.

### Code map

| F | f0 at tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 | 19.7 kHz | 13.7 kHz | 15.6 kHz | 26.5 kHz |
| 6 | 110 kHz | 77.5 kHz | 86.9 kHz | 140 kHz |
| 28 | 506 kHz | 359 kHz | 399 kHz | 637 kHz |
| 55 | 1.002 MHz | 0.714 MHz | 0.792 MHz | 1.25 MHz |
| 110 | 2.07 MHz | 1.49 MHz | 1.65 MHz | 2.54 MHz |
| 167 | 3.25 MHz | 2.39 MHz | 2.56 MHz | 3.94 MHz |
| 255 | 5.46 MHz | 4.12 MHz | 4.39 MHz | 6.43 MHz |

Q code 64, sweep bench at the four corners in `signoff run signoff/khn_biquad.toml` at 6a1530c, run locally,
transistors. The specified 110 kHz to 3 MHz lies inside the span at every corner, and the codes for 110 kHz
and 1 MHz at tt are F = 6 and 55. F = 167, which the rows take as the 3 MHz code, gives 3.25 MHz at tt, and
3.0 MHz lies at F = 156. The map steps down at F = 128 at ss_cold and at F = 249 at ff_cold (Electrical
characteristics). The plot below and doc/records/f0_code_transistors.txt, which holds every code, are from
the sweep at 8c591e3 on the revision before (ladder unit W = 0.84, L = 4, poly lead, Q code 63) and were not
made again for this revision.

![Pole frequency over the F word at the four corners, Q code 63, sweep runs at 8c591e3 on the revision before, transistors](img/f0_code.png)

| Q code | Q at F = 55, tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 31 | 3.76 | 4.43 | 3.75 | 3.73 |
| 62 | 1.97 | 2.14 | 1.97 | 1.98 |
| 124 | 0.995 | 1.04 | 1.01 | 1.02 |
| 248 | 0.486 | 0.491 | 0.495 | 0.502 |

Model, `make records` at dbf27e2, before the bus bias that follows the code (doc/records/model_q_word.txt,
which also holds F = 6 and 167). On the transistors of this revision, Q code 64 gives 2.02, 2.01, 2.00 and
2.11 at F = 55 (signoff run at 6a1530c, local). Q goes roughly as 129 over the Q code there. Q over the F word at Q code 62 and the model's
Q over the Q word, both from that model run, are plotted below. The model's records have not been made again
for this revision.

![f0 and Q over the F word at Q code 62, model, make records at dbf27e2, before the bus bias that follows the code](img/model_code_map.png)

![Q over the Q word at F = 6, 55 and 167, model, make records at dbf27e2](img/model_q_word.png)

### Response

![Low-pass, band-pass and high-pass response at F = 6, 55 and 167, Q code 63, tt, make plots at 27054de on the revision before, transistors](img/response_tt.png)

The high-pass output does not stay flat far above f0, and the low-pass stopband is shallower than that of an
ideal Q = 2 section. Both come from the transconductors' bandwidth and from the zero of each MIM's lead,
which lies near 9.3 MHz at tt. Levels at tt on the revision before (ladder unit W = 0.84, L = 4, poly lead,
Q code 63), against the 0 dB passband; they were not measured again for this revision:

| F | f0 | Q | HP at 10·f0 | LP at 5·f0 | LP at 10·f0 |
|---|---|---|---|---|---|
| 6 | 110 kHz | 2.02 | +0.2 dB | -27.7 dB | -39.8 dB |
| 28 | 506 kHz | 2.10 | +0.1 dB | -27.0 dB | -37.4 dB |
| 55 | 1.006 MHz | 2.11 | -0.6 dB | -25.3 dB | -33.3 dB |
| 110 | 2.09 MHz | 2.05 | -5.0 dB | -21.5 dB | -32.0 dB |
| 167 | 3.35 MHz | 1.73 | -9.4 dB | -20.6 dB | -36.3 dB |
| 255 | 5.80 MHz | 2.72 | -16.5 dB | -26.1 dB | -52.3 dB |

Resp bench, the runs of `make plots` at 27054de, transistors (doc/records/response_tt.txt). An ideal Q = 2 section reads
-27.7 dB at 5·f0 and -39.9 dB at 10·f0.

### Noise and linearity

The integrated low-pass output noise from 1 kHz to 10 MHz at F = 55 is 363 uV rms at tt and 408 uV rms at
ss_hot, over the 400 uV limit (signoff run at 6a1530c, local, transistors). Most of it comes from the integrating
transconductors' own devices whose current the code does not divide (design note on transconductor noise).

![Low-pass output noise density, F = 55, Q code 63, tt, make plots at 27054de on the revision before, transistors](img/noise_tt.png)

The low-pass THD for 100 mVpp differential at 100 kHz, F = 55, is -70.5 dBc at tt and -54.4 dBc at ss_hot, the
worst corner, and -53.4 dBc in the worst of ten mismatch samples at tt (signoff run at 6a1530c, local, transistors). The model
of the transconductor before the bus bias that follows the code gave -62.2 dBc at tt for the same case, so its
records of THD against amplitude and frequency below show the trend and not the macro's figure.

![Low-pass THD against amplitude and frequency, F = 55, Q code 62, model, make records at dbf27e2, before the bus bias that follows the code](img/model_thd.png)

## Power-down and wake-up

With PD high, IREF is shorted to VSS, every bias gate is clamped to its off rail, the VCM string is opened and
VCM is pulled to VSS. The outputs are not driven and drift toward VDD. The reference source may stay on.

After PD is released, with a 100 mV differential DC input and the Q = 2 code, every output settles to 1 % of
its final value in the times below (wake bench, signoff run at 6a1530c, local, transistors).

| F | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 55 (1 MHz) | 5.65 us | 6.58 us | 7.13 us | 5.54 us |
| 167 (3 MHz) | 4.47 us | 4.42 us | 5.44 us | 4.73 us |
| 255 | 4.97 us | 4.92 us | 6.09 us | 4.95 us |
| 6 (110 kHz) | 29.2 us | 42.0 us | 33.5 us | 22.8 us |

At F = 6 a healthy Q = 2 response alone needs about 27 us to settle to 1 %, and the outputs come back from VDD,
where they drift while powered down. A power-down state that parks the outputs near their common mode is the
next revision.

![Wake-up from power-down, F = 55, Q code 63, tt, make plots at 27054de on the revision before, transistors](img/wake_tt.png)

## Overload and stable Q codes

Each bus of a transconductor sinks a bias that follows its share of the signal, so the output cascodes of the
integrators and of the damping transconductor keep conducting through an overload. Each output bus also has a
shunt that turns on only once its cascode has cut off, which now happens only in Gm1 and Gm2 under a kick at
the input. The kick bench applies an 0.8 V differential kick of 0.5 us on a 100 mV DC input. With the Q = 2
code every output is back within 1 % after 1.36, 1.27 and 1.30 us at F = 167, 239 and 255 at tt, and within 1.80 us (F = 167 and 255, ss_cold)
at worst, with no swing in a late window (signoff run at 6a1530c, local, transistors). At F = 6 the recovery takes 17.9 to 21.7 us, set by the
settling of the Q = 2 response there.

At F = 255 and ff_cold, the fastest case, Q codes 40, 48, 128 and 210 recover in 1.73, 1.28, 1.00 and 1.00 us (signoff run at 6a1530c, local, transistors),
with no swing in the late window. At the crossings of the specified ranges the pole pair at the Q = 2 code is
stable at F = 127 to 255, and a 10 mV step with no DC input rings down at F = 255 at ff and 125 C (design
note on the crossings). The scan over 134 Q codes in doc/records/kick_q_ff_cold.txt (`make
record-kick-q` at 1c68c80) was made on the transconductor before the bus bias that follows the code, where
single codes between 48 and 244 still cycled, and it has not been made again. No Q range is therefore given as
scanned for this revision beyond those four codes and the Q = 2 code.

## Model

model/khn_biquad.va is pin for pin with the macro, so it drops into the same bench. It states the equations
above with G_u, the division ratio of every code, the summing resistor, the MIMs behind their lead resistors,
the fixed node capacitances, the transconductors' output resistance and input and output capacitance, one
lumped excess phase, a tanh input stage, the three outputs and PD. `make all` compiles it with OpenVAF, and
ngspice loads the .osdi.

The model bench (benches/model.tcl) takes its parameters at each corner from khn_ota and khn_bias: the
division ratios from a DC sweep of all 256 codes, the tanh range from a large-signal DC sweep, and the output
resistance, capacitances and excess phase at 1 MHz from an AC run at code 128. It simulates the summing
resistor, lead resistor and MIMs at their drawn sizes, then compares the model's pole frequency with the
transistor filter's at F = 6, 28, 55, 110, 167 and 255.

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| model f0 against transistors, largest error (limit 5 %) | 1.08 % | 2.89 % | 2.09 % | 1.80 % |
| G_u | 98.8 uS | 79.8 uS | 87.7 uS | 113.3 uS |
| division ratio at code 128 | 0.5001 | 0.5001 | 0.5001 | 0.5003 |
| excess phase as a delay | 5.64 ns | 10.18 ns | 6.74 ns | 3.65 ns |
| output resistance per side | 44.2 MOhm | 64.7 MOhm | 39.8 MOhm | 36.9 MOhm |
| tanh range | 359 mV | 163 mV | 203 mV | 390 mV |

The model bench in `signoff run signoff/khn_biquad.toml` at 6a1530c, run locally, on the extracted khn_ota of
this revision. It takes the lead as its poly part in series with the MOS part, each read at the corner, the
MOS part in triode at 0.36·VDD with its gate at VDD. The shorter ladder unit lowers the excess phase that the
model reads at code 128 by 10 to 15 %, against the revision before (6.55, 11.36, 7.60 and 4.28 ns). With the
bus bias that follows the code the tanh range at full code grew at tt and ff_cold (211 and 149 mV before),
which we take to come from the output bus carrying its share of the full swing (not traced further). signoff's own table calls these runs
schematic, because khn_bias and khn_cmdet have no layout. The
model tracks f0 over the word, and it does not show what depends on the code beyond the division ratio: it
has no backward f0 steps, its Q at the top codes differs from the transistors', and its THD is worse. The
design note on the model's excess phase gives the comparison.

## Electrical characteristics

Every row of the specification with its limit, at the four corners. Transistor figures from
`signoff run signoff/khn_biquad.toml` at 6a1530c, run locally, the model's agreement from the model bench in
the same run. Missed limits are marked and are on the open list. Q at the 1 MHz code and stability at the
crossings of the specified ranges are in the design note on the crossings.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| lowest f0 over F (span_low) | 110 kHz or less | 19.7 kHz | 13.7 kHz | 15.6 kHz | 26.5 kHz |
| highest f0 over F (span_high) | 3 MHz or more | 5.46 MHz | 4.12 MHz | 4.39 MHz | 6.43 MHz |
| backward f0 steps over F (monotonic) | 0 | 0 | 0 | 1, at F = 128 (missed) | 1, at F = 249 (missed) |
| backward f0 steps, ten mismatch samples at tt (monotonic_mismatch) | 0 | 0 in every sample | | | |
| f0 at the 1 MHz code (pole_1mhz_typ, pole_1mhz) | 0.98 to 1.02 MHz at tt, 0.663 to 1.323 MHz | 1.002 MHz | 0.715 MHz | 0.793 MHz | 1.254 MHz |
| Q at the Q = 2 code (q2) | 1.6 to 2.4 | 2.02 | 2.01 | 2.00 | 2.11 |
| Q, ten mismatch samples at tt (q2_mismatch) | 1.6 to 2.4 | 2.00 to 2.03 | | | |
| passband and band-pass peak gain error (function_typ, function) | 1 dB at tt, 2 dB | 0.60 dB | 1.21 dB | 0.71 dB | 0.54 dB |
| LP THD, 100 mVpp at 100 kHz (thd) | -40 dBc | -70.5 dBc | -54.4 dBc | -61.2 dBc | -72.4 dBc |
| LP THD, ten mismatch samples at tt (thd_mismatch) | -40 dBc | -68.6 to -53.4 dBc | | | |
| LP THD, stretch (thd_stretch) | -46 dBc | -70.5 dBc | -54.4 dBc | -61.2 dBc | -72.4 dBc |
| LP output noise, 1 kHz to 10 MHz (noise) | 400 uV rms | 363 uV | 408 uV (missed) | 299 uV | 379 uV |
| common-mode loop margin, HP, BP, LP (cm_pm_hp, cm_pm_bp, cm_pm_lp) | 45 deg | 80.4, 72.6, 72.5 deg | 78.3, 74.6, 74.6 deg | 79.8, 76.5, 76.4 deg | 80.7, 70.4, 70.3 deg |
| bus booster loop margin (bus_pm) | 45 deg | 52.8 deg | 52.6 deg | 55.4 deg | 52.6 deg |
| wake-up at the 1 MHz code (wake) | 8 us | 5.65 us | 6.58 us | 7.13 us | 5.54 us |
| power (power) | 1.2 mW at tt | 1.106 mW | | | |
| power-down current at ff, 125 C (pd_current) | 10 uA | | | | 0.883 uA |
| model f0 against transistors (model_fp) | 5 % | 1.08 % | 2.89 % | 2.09 % | 1.80 % |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Q at the 110 kHz code (q2_110k) | 1.6 to 2.4 | 1.98 | 2.04 | 2.00 | 1.96 |
| Q at F = 4 and 6, ten mismatch samples at tt (q2_lowcode_mismatch) | 1.6 to 2.4 | 1.97 to 2.00 | | | |
| gain error at F = 4 and 6, ten mismatch samples at tt (function_lowcode_mismatch) | 2 dB | 0.21 to 0.31 dB | | | |
| Q at the 3 MHz code (q2_3mhz) | 1.6 to 2.4 | 1.72 | 1.55 (missed) | 1.65 | 2.05 |
| common-mode margin, pins unloaded, HP, BP, LP (cm_pm_*_unloaded) | 45 deg | 78.1, 72.2, 72.1 deg | 75.5, 74.3, 74.3 deg | 77.3, 76.2, 76.1 deg | 78.4, 69.9, 69.7 deg |
| output common mode from VCM (cm_offset) | 50 mV | 6.8 mV | 2.0 mV | 5.7 mV | 11.0 mV |
| backward DC steps of one khn_ota (code_steps) | 0 | 0 | 0 | 0 | 0 |
| smallest DC step of one khn_ota (code_min_step) | 0.6 LSB | 0.94 LSB | 0.95 LSB | 0.93 LSB | 0.90 LSB |
| kick recovery, F = 167, 239 and 255 (kick_3mhz, kick_top) | 8 us | 1.36, 1.27, 1.30 us | 1.55, 1.46, 1.48 us | 1.80, 1.68, 1.80 us | 1.18, 1.06, 1.08 us |
| late swing after the kick (kick_late_swing) | 2 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| kick recovery at F = 255, Q codes 40, 48, 128, 210 (kick_q_range, with its late swing) | 8 us, 2 mV | | | | 1.73, 1.28, 1.00, 1.00 us, under 0.001 mV |
| wake-up at F = 167 and 255 (wake_3mhz, wake_top) | 8 us | 4.47, 4.97 us | 4.42, 4.92 us | 5.44, 6.09 us | 4.73, 4.95 us |
| kick recovery and wake-up at F = 6 (kick_110k, wake_110k) | none (stretch) | 21.7, 29.2 us | 17.9, 42.0 us | 20.4, 33.5 us | 18.8, 22.8 us |
| division ratio at code 128 in the model (model_half_scale) | 0.49 to 0.51 | 0.5001 | 0.5001 | 0.5001 | 0.5003 |

## Area and what is drawn

khn_ota with both dividers is drawn in layout/khn_ota.tcl from the kit's device generators, with sizes and
nets read from its schematic: 183.3 by 264.5 um, 0.0485 mm², with DRC and LVS clean (CI of 0867e03). That is over
the 0.028 mm² that the plan allowed for this revision, because the sources that the code does not divide are
sized for the offset at the low codes and the row layout leaves them little room (design note on the
transconductor layout). The filter's top level (five khn_ota, khn_bias, the common-mode detectors, the summing
resistor and the four MIMs with their lead resistors) is not drawn. From the drawn cell and the MIM sizes, five
cells take 0.24 mm² and the eight MIMs about 0.013 mm², so we expect the macro near 0.26 mm² before the bias
block and routing. That is an estimate, not a layout figure.

![khn_ota layout](img/khn_ota_layout.png)
