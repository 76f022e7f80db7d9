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

Most transistor figures come from `signoff run signoff/khn_biquad.toml` at 07cdabc, run locally, with the
ladder unit of W = 0.6, L = 2.8, three ladder units on the MSB leg of each divider and the lead that follows
the ladder. The model's figures come from the model bench at 4ccc986, and the plots and the tables of the
response over F and of f0 against IREF from the runs of `make plots` at 4ccc986, which has the same circuits
as 07cdabc. The model's records (Q over the Q word, THD) are from before the bus bias that follows the code and
say so. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 125 C, resistors and MIMs high), ss_cold (1.62 V, -40 C, high)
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
| supply power in operation, F = 55, Q code 64 | 1.106 mW at tt (limit 1.2 mW) | signoff run at 07cdabc, local, transistors |
| supply current in power-down | 0.884 uA at ff, 1.98 V, 125 C (limit 10 uA) | signoff run at 07cdabc, local, transistors |
| IREF | 10 uA at 27 C, PTAT, returned to VSS by its source | |
| f0 at F = 55 with IREF at 0.8 and 1.2 times nominal | -9.3 % and +7.2 % at tt, -5.7 % and +3.2 % at ss_hot, -12.3 % and +10.1 % at ff_cold | the runs of `make plots` at 4ccc986, transistors (doc/records/f0_iref.txt) |

f0 follows the reference current, so IREF must be held to its nominal value for the code map below to hold. At
ff_cold with IREF 20 % high, f0 at F = 55 reads 1.378 MHz, above the 1.323 MHz that the untrimmed window
allows.

## Operation

The pole frequency and Q follow

- f0 = sqrt(G2·R/2)·α_F·G_u/(2π·C_n)
- Q = (G2/G3)/sqrt(G2·R/2)

where G_u is the full-scale transconductance of one transconductor, α_F = F/256 the division ratio of the F
word, G2 = G_u/2 the low-pass feedback transconductor, G3 = α_Q·G_u the damping transconductor, R the summing
resistor and C_n the whole integrating node (about 3.35 pF with its loads). The integrators' excess phase and
the lead in series with each MIM move Q. The lead is poly in series with an nfet_01v8 in triode gated
at VDD, 2.3 and 4.0 kOhm at tt (model bench), whose MOS part follows the ladder units that set most of the excess phase
over process, supply and temperature. Current for the lower bits crosses more of the ladder than the MSB leg's
current and lags more, so three ladder units hang on the MSB leg of each divider (about 45 fF) and give it a
like lag. Without them the pole frequency fell across the major carry, F = 127 to 128. The Q = 2 code is 64, a single bit of the damping transconductor,
because its low ladder bits add lag at the top F codes. Code 64 keeps Q at the 1 MHz code within 1.6 to 2.4
at the four sign-off corners and at every crossing of the specified supply and temperature ranges (design
note on the crossings). The low-pass and high-pass passband gains are 0 dB, and the band-pass peak gain is Q.

### Code map

| F | f0 at tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 | 19.6 kHz | 13.7 kHz | 15.6 kHz | 26.2 kHz |
| 6 | 109 kHz | 77.4 kHz | 86.6 kHz | 139 kHz |
| 28 | 505 kHz | 359 kHz | 398 kHz | 635 kHz |
| 55 | 0.999 MHz | 0.712 MHz | 0.786 MHz | 1.25 MHz |
| 110 | 2.06 MHz | 1.48 MHz | 1.61 MHz | 2.55 MHz |
| 167 | 3.30 MHz | 2.46 MHz | 2.56 MHz | 4.01 MHz |
| 255 | 6.09 MHz | 4.95 MHz | 4.54 MHz | 6.81 MHz |

The pole frequency here is the band-pass peak. Q code 64, sweep bench at the four corners in `signoff run
signoff/khn_biquad.toml` at 07cdabc, run locally, transistors. The specified 110 kHz to 3 MHz lies inside the
span at every corner, and the codes nearest 110 kHz and 1 MHz at tt are F = 6 and 55. F = 167, which the rows
take as the 3 MHz code, gives 3.30 MHz at tt, and 3.0 MHz lies between F = 154 and 155. With 0.1 pF on every
output pin the map rises at every step of F at the four corners. Its smallest step is 0.12 LSB at tt (F = 192),
0.13 LSB at ss_hot (192), 0.23 LSB at ss_cold (240) and 0.10 LSB at ff_cold (249), where one LSB is the step of
an exact ladder. With the output pins unloaded, which the pin table allows, f0 falls from F = 191 to 192 at tt
and ss_hot, and monotonic is missed (Electrical characteristics).
The sweep also writes the low-pass -90 degree point beside the peak. At the top codes, where Q departs from
2, the two differ: at F = 255 the -90 degree point reads 5.55 MHz at tt and 4.30 MHz at ss_hot. The plot below
and doc/records/f0_code_transistors.txt, which holds every code, are from the sweep of `make plots` at 4ccc986.

![Pole frequency (band-pass peak) over the F word at the four corners, Q code 64, make plots at 4ccc986, transistors](img/f0_code.png)

| Q code | Q at F = 55, tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 31 | 3.76 | 4.43 | 3.75 | 3.73 |
| 62 | 1.97 | 2.14 | 1.97 | 1.98 |
| 124 | 0.995 | 1.04 | 1.01 | 1.02 |
| 248 | 0.486 | 0.491 | 0.495 | 0.502 |

Model, `make records` at dbf27e2, before the bus bias that follows the code (doc/records/model_q_word.txt,
which also holds F = 6 and 167). On the transistors of this revision, Q code 64 gives 1.96, 1.93, 1.96 and
2.07 at F = 55 (signoff run at 07cdabc, local). Q goes roughly as 125 over the Q code there. Q over the F word at Q code 62 and the model's
Q over the Q word, both from that model run, are plotted below. The model's records have not been made again
for this revision.

![f0 and Q over the F word at Q code 62, model, make records at dbf27e2, before the bus bias that follows the code](img/model_code_map.png)

![Q over the Q word at F = 6, 55 and 167, model, make records at dbf27e2](img/model_q_word.png)

### Response

![Low-pass, band-pass and high-pass response at F = 6, 55 and 167, Q code 64, tt, make plots at 4ccc986, transistors](img/response_tt.png)

The high-pass output does not stay flat far above f0, and the low-pass stopband is shallower than that of an
ideal Q = 2 section. Both come from the transconductors' bandwidth and from the zero of each MIM's lead,
which lies near 8.3 MHz at tt (model bench). Levels at tt, against the 0 dB passband, with f0 read as the low-pass -90
degree point:

| F | f0 | Q | HP at 10·f0 | LP at 5·f0 | LP at 10·f0 |
|---|---|---|---|---|---|
| 6 | 110 kHz | 1.96 | +0.2 dB | -27.7 dB | -39.8 dB |
| 28 | 505 kHz | 1.99 | 0.0 dB | -27.0 dB | -37.4 dB |
| 55 | 1.001 MHz | 1.96 | -0.7 dB | -25.3 dB | -33.0 dB |
| 110 | 2.06 MHz | 1.82 | -4.1 dB | -21.1 dB | -29.7 dB |
| 167 | 3.28 MHz | 1.65 | -8.9 dB | -19.1 dB | -33.0 dB |
| 255 | 5.55 MHz | 1.77 | -16.1 dB | -22.4 dB | -46.1 dB |

Resp bench, the runs of `make plots` at 4ccc986, transistors (doc/records/response_tt.txt). An ideal Q = 2 section reads
-27.7 dB at 5·f0 and -39.9 dB at 10·f0.

### Noise and linearity

The integrated low-pass output noise from 1 kHz to 10 MHz at F = 55 is 360 uV rms at tt and 404 uV rms at
ss_hot, over the 400 uV limit (signoff run at 07cdabc, local, transistors). Noise is also over the limit at ff
and tt, 125 C at both supplies and at ss, 1.62 V, 27 C with low passives: 486 and 465 uV at ff, 1.62 and
1.98 V, 125 C, 438 and 419 uV at tt, 1.62 and 1.98 V, 125 C, and 416 uV at ss_fast_rc (`signoff sim crossings/khn_biquad.toml noise` at the eleven crossings at 4f9ec9b, local,
transistors). It reads 385 uV at ss, 1.98 V, 125 C and 303 to 360 uV at the other crossings. Most of it comes
from the integrating transconductors' own devices whose current the code does not divide (design note on
transconductor noise).

![Low-pass output noise density, F = 55, Q code 64, tt, make plots at 4ccc986, transistors](img/noise_tt.png)

The low-pass THD for 100 mVpp differential at 100 kHz, F = 55, is -70.2 dBc at tt and -54.2 dBc at ss_hot, the
worst corner, and -50.7 dBc in the worst of ten mismatch samples at tt (signoff run at 07cdabc, local, transistors). The model
of the transconductor before the bus bias that follows the code gave -62.2 dBc at tt for the same case, so its
records of THD against amplitude and frequency below show the trend and not the macro's figure.

![Low-pass THD against amplitude and frequency, F = 55, Q code 62, model, make records at dbf27e2, before the bus bias that follows the code](img/model_thd.png)

## Power-down and wake-up

With PD high, IREF is shorted to VSS, every bias gate is clamped to its off rail, the VCM string is opened and
VCM is pulled to VSS. The outputs are not driven and drift toward VDD. The reference source may stay on.

After PD is released, with a 100 mV differential DC input and the Q = 2 code, every output settles to 1 % of
its final value in the times below (wake bench, signoff run at 07cdabc, local, transistors).

| F | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 55 (1 MHz) | 5.65 us | 6.66 us | 6.95 us | 5.46 us |
| 167 (3 MHz) | 4.55 us | 4.45 us | 5.56 us | 4.87 us |
| 255 | 5.25 us | 5.03 us | 6.54 us | 5.42 us |
| 6 (110 kHz) | 29.8 us | 42.3 us | 34.1 us | 24.2 us |

At F = 6 a healthy Q = 2 response alone needs about 27 us to settle to 1 %, and the outputs come back from VDD,
where they drift while powered down. A power-down state that parks the outputs near their common mode is the
next revision.

![Wake-up from power-down, F = 55, Q code 64, tt, make plots at 4ccc986, transistors](img/wake_tt.png)

## Overload and stable Q codes

Each bus of a transconductor sinks a bias that follows its share of the signal, so the output cascodes of the
integrators and of the damping transconductor keep conducting through an overload. Each output bus also has a
shunt that turns on only once its cascode has cut off, which now happens only in Gm1 and Gm2 under a kick at
the input. The kick bench applies an 0.8 V differential kick of 0.5 us on a 100 mV DC input. With the Q = 2
code every output is back within 1 % after 1.42, 1.41 and 1.47 us at F = 167, 239 and 255 at tt, and within 2.09 us (F = 255, ss_cold)
at worst, with no swing in a late window (signoff run at 07cdabc, local, transistors). At F = 6 the recovery takes 17.9 to 21.6 us, set by the
settling of the Q = 2 response there.

At F = 255 and ff_cold, the fastest case, Q codes 40, 48, 128 and 210 recover in 1.81, 1.43, 1.26 and 1.24 us (signoff run at 07cdabc, local, transistors),
with no swing in the late window. At the three fast crossings of the specified ranges (ff at 125 C at both
supplies, and ff, 1.62 V, -40 C) a 10 mV step with no DC input rings down with the Q = 2 code at F = 138 to
255 (`make crossings` at 4ccc986, transistors). Scratch runs of an earlier circuit found the pole pair stable
at F = 127 to 255 at every crossing (design note on the crossings). The scan over 134 Q codes in doc/records/kick_q_ff_cold.txt (`make
record-kick-q` at 1c68c80) was made on the transconductor before the bus bias that follows the code, where
single codes between 48 and 244 still cycled, and it has not been made again. No Q range is therefore given as
scanned for this revision beyond those four codes and the Q = 2 code.

The filter oscillates at Q codes 0 and 1 at the 1 MHz code, and at Q code 8 at F = 255. The range of Q codes
that is stable over the F word at every corner is not given. In resp runs at 4f9ec9b (`signoff sim` at the
four corners and the eleven crossings, transistors), the low-pass phase rises through the band-pass peak,
which puts the pole pair in the right half plane: at F = 55 with Q code 0 at ff_cold, and with Q codes 0 and 1
at ff and 125 C at both supplies, at ff, 1.62 V, -40 C, at tt, 1.98 V, 125 C and at ss_fast_rc, and with Q
code 0 at tt, 1.62 V, 125 C; at F = 255 with Q code 8 at ss_hot and ff_cold and at seven of the eleven
crossings. At tt the pair stays in the left half plane in all three cases, with a band-pass peak of 32 to 33 dB at F = 55
and 48.5 dB at F = 255.

## Model

model/khn_biquad.va is pin for pin with the macro, so it drops into the same bench. It states the equations
above with G_u, the division ratio of every code, the summing resistor, the MIMs behind their lead resistors,
the fixed node capacitances, the transconductors' output resistance and input and output capacitance, one
lumped excess phase (an all-pass delay and a pole), a tanh input stage, the three outputs and PD. `make all` compiles it with OpenVAF, and
ngspice loads the .osdi.

The model bench (benches/model.tcl) takes its parameters at each corner from khn_ota and khn_bias: the
division ratios from a DC sweep of all 256 codes, the tanh range from a large-signal DC sweep, and the output
resistance, capacitances and excess phase at 1 MHz from an AC run at code 128. The fall of gm's magnitude
there gives the pole, and the lag that the pole leaves gives the delay. It simulates the summing
resistor, lead resistor and MIMs at their drawn sizes, then compares the model's pole frequency with the
transistor filter's at F = 6, 28, 55, 110, 167 and 255.

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| model f0 against transistors, largest error (limit 5 %) | 0.35 % | 0.74 % | 4.63 % | 1.10 % |
| G_u | 98.8 uS | 79.8 uS | 87.7 uS | 113.3 uS |
| division ratio at code 128 | 0.5001 | 0.5001 | 0.5001 | 0.5003 |
| excess phase: delay | 2.55 ns | 3.48 ns | 2.81 ns | 1.47 ns |
| excess phase: pole | 4.41 ns | 9.03 ns | 5.66 ns | 2.93 ns |
| lead, poly and MOS | 2.33 and 4.03 kOhm | 2.76 and 7.24 kOhm | 2.55 and 4.61 kOhm | 1.96 and 2.32 kOhm |
| output resistance per side | 43.9 MOhm | 63.6 MOhm | 40.4 MOhm | 36.8 MOhm |
| tanh range | 359 mV | 163 mV | 203 mV | 390 mV |

The model bench, `signoff sim signoff/khn_biquad.toml model` at the four corners at 4ccc986, run locally, on
the extracted khn_ota of this revision. It takes the lead as its poly part in series with the MOS part, each
read at the corner, the MOS part in triode at 0.36·VDD with its gate at VDD. The pole and the delay fit gm's
magnitude and phase from 1 to 10 MHz: fitted at any frequency in that range of the same AC run at ss_hot, they
read 8.8 to 9.0 ns and 3.5 to 3.7 ns. The model's largest error is at F = 255 at every corner but tt (F = 110). With the
bus bias that follows the code the tanh range at full code grew at tt and ff_cold (211 and 149 mV before),
which we take to come from the output bus carrying its share of the full swing (not traced further). signoff's own table calls these runs
schematic, because khn_bias and khn_cmdet have no layout. The
model tracks f0 over the word, and it does not show what depends on the code beyond the division ratio: its
excess phase is that of code 128 at every code, it has no backward f0 steps, its Q at the top codes differs
from the transistors', and its THD is worse. The design note on the model's excess phase gives the
comparison.

## Electrical characteristics

Every row of the specification with its limit, at the four corners. Transistor figures from
`signoff run signoff/khn_biquad.toml` at 07cdabc, run locally, the model's agreement from the model bench at
4ccc986 (section Model). Missed limits are marked and are on the open list. Q at the 1 MHz code and stability at the
crossings of the specified ranges are in the design note on the crossings.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| lowest f0 over F (span_low) | 110 kHz or less | 19.6 kHz | 13.7 kHz | 15.6 kHz | 26.2 kHz |
| highest f0 over F (span_high) | 3 MHz or more | 6.09 MHz | 4.95 MHz | 4.54 MHz | 6.81 MHz |
| backward f0 steps over F, 0.1 pF per output pin (monotonic) | 0 | 0 | 0 | 0 | 0 |
| the same with the output pins unloaded, sweep bench with `--at cload=0` at 15f9009 (missed; f0 also falls at F = 192 at ss, 1.98 V, 125 C with 0.1 pF, and unloaded at tt, 1.98 V, 125 C and ff_slow_rc: design note on f0 stepping down) | 0 | 1, at F = 192, -0.17 % (missed) | 1, at F = 192, -0.31 % (missed) | 0 | 0 |
| backward f0 steps, ten mismatch samples at tt (monotonic_mismatch) | 0 | 1, at F = 192, in 7 samples (missed) | | | |
| f0 at the 1 MHz code (pole_1mhz_typ, pole_1mhz) | 0.98 to 1.02 MHz at tt, 0.663 to 1.323 MHz | 1.001 MHz | 0.716 MHz | 0.789 MHz | 1.251 MHz |
| Q at the Q = 2 code (q2) | 1.6 to 2.4 | 1.96 | 1.93 | 1.96 | 2.07 |
| Q, ten mismatch samples at tt (q2_mismatch) | 1.6 to 2.4 | 1.92 to 1.97 | | | |
| passband and band-pass peak gain error (function_typ, function) | 1 dB at tt, 2 dB | 0.69 dB | 1.37 dB | 0.83 dB | 0.57 dB |
| LP THD, 100 mVpp at 100 kHz (thd) | -40 dBc | -70.2 dBc | -54.2 dBc | -60.5 dBc | -72.3 dBc |
| LP THD, ten mismatch samples at tt (thd_mismatch) | -40 dBc | -69.3 to -50.7 dBc | | | |
| LP THD, stretch (thd_stretch) | -46 dBc | -70.2 dBc | -54.2 dBc | -60.5 dBc | -72.3 dBc |
| LP output noise, 1 kHz to 10 MHz (noise); also over the limit at ff and tt, 125 C at both supplies and at ss, 1.62 V, 27 C with low passives (Noise and linearity) | 400 uV rms | 360 uV | 404 uV (missed) | 298 uV | 376 uV |
| common-mode loop margin, HP, BP, LP (cm_pm_hp, cm_pm_bp, cm_pm_lp) | 45 deg | 80.5, 73.7, 73.6 deg | 78.3, 75.5, 75.5 deg | 80.0, 78.0, 77.9 deg | 81.0, 71.9, 71.7 deg |
| bus booster loop margin (bus_pm) | 45 deg | 52.3 deg | 52.2 deg | 54.9 deg | 52.1 deg |
| wake-up at the 1 MHz code (wake) | 8 us | 5.65 us | 6.66 us | 6.95 us | 5.46 us |
| power (power) | 1.2 mW at tt | 1.106 mW | | | |
| power-down current at ff, 125 C (pd_current) | 10 uA | | | | 0.884 uA |
| model f0 against transistors (model_fp) | 5 % | 0.35 % | 0.74 % | 4.63 % | 1.10 % |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Q at the 110 kHz code (q2_110k) | 1.6 to 2.4 | 1.96 | 2.02 | 1.98 | 1.95 |
| Q at F = 4 and 6, ten mismatch samples at tt (q2_lowcode_mismatch) | 1.6 to 2.4 | 1.95 to 1.99 | | | |
| gain error at F = 4 and 6, ten mismatch samples at tt (function_lowcode_mismatch) | 2 dB | 0.24 to 0.38 dB | | | |
| Q at the 3 MHz code (q2_3mhz) | 1.6 to 2.4 | 1.65 | 1.44 (missed) | 1.65 | 2.01 |
| common-mode margin, pins unloaded, HP, BP, LP (cm_pm_*_unloaded) | 45 deg | 78.2, 73.3, 73.2 deg | 75.5, 75.3, 75.2 deg | 77.5, 77.7, 77.7 deg | 78.8, 71.4, 71.2 deg |
| output common mode from VCM (cm_offset) | 50 mV | 2.4 mV | 2.4 mV | 10.1 mV | 5.3 mV |
| backward DC steps of one khn_ota (code_steps) | 0 | 0 | 0 | 0 | 0 |
| smallest DC step of one khn_ota (code_min_step) | 0.6 LSB | 0.94 LSB | 0.95 LSB | 0.93 LSB | 0.90 LSB |
| kick recovery, F = 167, 239 and 255 (kick_3mhz, kick_top) | 8 us | 1.42, 1.41, 1.47 us | 1.56, 1.52, 1.54 us | 1.84, 1.81, 2.09 us | 1.28, 1.28, 1.36 us |
| late swing after the kick (kick_late_swing) | 2 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| kick recovery at F = 255, Q codes 40, 48, 128, 210 (kick_q_range, with its late swing) | 8 us, 2 mV | | | | 1.81, 1.43, 1.26, 1.24 us, under 0.001 mV |
| wake-up at F = 167 and 255 (wake_3mhz, wake_top) | 8 us | 4.55, 5.25 us | 4.45, 5.03 us | 5.56, 6.54 us | 4.87, 5.42 us |
| kick recovery and wake-up at F = 6 (kick_110k, wake_110k) | none (stretch) | 21.6, 29.8 us | 17.9, 42.3 us | 20.2, 34.1 us | 18.9, 24.2 us |
| rise of f0 from F = 191 to 192, output pins unloaded (carry_192_unloaded), carry bench at 15f9009 | above 0 | -0.176 % (missed) | -0.319 % (missed) | | |
| division ratio at code 128 in the model (model_half_scale) | 0.49 to 0.51 | 0.5001 | 0.5001 | 0.5001 | 0.5003 |

## Area and what is drawn

khn_ota with both dividers is drawn in layout/khn_ota.tcl from the kit's device generators, with sizes and
nets read from its schematic: 183.3 by 266.8 um, 0.0489 mm², with DRC and LVS clean (`signoff run
signoff/khn_ota.toml` at 07cdabc, local). That is over
the 0.028 mm² that the plan allowed for this revision, because the sources that the code does not divide are
sized for the offset at the low codes and the row layout leaves them little room (design note on the
transconductor layout). The filter's top level (five khn_ota, khn_bias, the common-mode detectors, the summing
resistor and the four MIMs with their lead resistors) is not drawn. From the drawn cell and the MIM sizes, five
cells take 0.24 mm² and the eight MIMs about 0.013 mm², so we expect the macro near 0.26 mm² before the bias
block and routing. That is an estimate, not a layout figure.

![khn_ota layout](img/khn_ota_layout.png)
