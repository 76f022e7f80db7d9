# dribiquad datasheet

dribiquad is a fully differential Kerwin-Huelsman-Newcomb gm-C biquad for SKY130, with low-pass, band-pass
and high-pass outputs at once. Five identical digitally controlled transconductors, one floating res_high_po
summing resistor and four 3 pF MIM capacitors make up the filter. The pole frequency is set by the 8-bit word F
through the two integrating transconductors, and the pole Q by the 8-bit word Q through the damping
transconductor. The input and low-pass feedback transconductors are fixed at half scale. Each
transconductor's common-mode loop senses the mean of its output pair, taken at the midpoint of the summing
resistor for the high-pass node and from a pair of native source followers for the band-pass and low-pass
nodes, so that mismatch in the sense pairs no longer acts on the differential signal.

The figures below come from ngspice with the kit's models and junction areas on every device. The
transconductor khn_ota is simulated from its extracted layout (capacitance only), and the filter's summing
resistor, MIMs and top-level wiring from the schematic with estimated wire loads. Figures from the schematic
alone are marked as such. The run that made each figure is named with it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode at VCM within 0.1 V |
| LPP, LPN | output | low-pass output, common mode at VCM, up to 0.1 pF per side |
| BPP, BPN | output | band-pass output, as above |
| HPP, HPN | output | high-pass output, as above |
| F[7:0] | input | pole-frequency word, static CMOS levels |
| Q[7:0] | input | pole-Q word, static CMOS levels |
| PD | input | power-down, active high |
| IREF | input | 10 uA at 27 C into the pin, proportional to absolute temperature; it may stay on in power-down |
| VCM | output | common-mode reference, 0.36·VDD, for the stage that drives INP and INN (gates only) |

## Operation

The pole frequency follows f0 = sqrt(G2·R/2)·(F/256)·G_u/(2π·C_n), where G_u is the full-scale
transconductance of one transconductor and C_n the whole integrating node (about 3.35 pF with its loads). The
pole Q follows Q = (128/N_Q)/sqrt(G2·R/2), changed by the integrators' excess phase and by the lead of the
6.3 kOhm resistor in series with each MIM, which is why the Q = 2 code is 62 rather than 64. The gains are 0 dB for the
low-pass and high-pass outputs and Q for the band-pass peak.

| Setting | Code | Note |
|---|---|---|
| f0 = 1 MHz | F = 55 | chosen at tt from the resp bench (1.006 MHz in the CI run of 65b937b) |
| Q = 2 | Q = 62 | chosen at tt from the resp bench at F = 55 (1.94 in the same run) |
| f0 = 110 kHz | F = 6 | 116 kHz at tt (resp bench, same run) |
| f0 = 3 MHz | F = 167 | 3.23 MHz at tt (resp bench, same run) |

## Overload and stable Q codes

Each output bus of the transconductors carries a shunt that turns on only once its cascode has cut off, so
the filter comes back from an overload instead of locking into a limit cycle. With the Q = 2 code it recovers
at F = 167 and 255 at every corner (Results below). At F = 255 and ff_cold, the fastest case, the recovery from
an 0.8 V differential kick of 0.5 us on a 100 mV DC input is not reliable at every Q code. On the schematic,
before the transconductor was drawn, Q codes up to 34 and from 245 up stayed in a limit cycle after such a kick,
and 220 and 230 recovered or not depending on the width of the kick (`signoff sim signoff/khn_biquad.toml kick
--corner ff_cold --at fcode=255 --at qcode=N --samples 0`, 91 codes from 1 to 250). On the extracted
transconductor, in single `signoff sim` kick runs at ff_cold, the same kick left Q code 48 in a limit cycle with
the degeneration resistor at 45 um, while Q codes 36 to 80 around it recovered in 2.3 to 7.1 us. With the resistor
at 43.7 um, as built, Q code 40 takes 8.13 us and Q code 48 5.65 us (CI run of 65b937b). The end of the cycle there moves by microseconds with a 1 % change of
G_u, so no Q range at the top frequency codes and ff_cold is given as safe. At F = 167 (ff_cold) and at F = 255
(tt), Q codes 40 and 48 recovered in 1.95 to 2.66 us in the same single runs at 45 um. The design note on the overload limit cycle holds the
scans.

Recovery and wake from the Q = 2 code, on the schematic before the output-bus MIM resistors and the
common-mode detectors (same command at each corner):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| kick recovery to 1 %, F = 167 (us) | 1.38 | 1.81 | 2.83 | 2.34 |
| kick recovery to 1 %, F = 255 (us) | 1.97 | 1.56 | 2.61 | 2.37 |
| wake to 1 %, F = 167 (us) | 4.44 | 3.85 | 5.45 | 4.92 |
| wake to 1 %, F = 255 (us) | 4.12 | 3.69 | 5.43 | 4.64 |
| kick recovery to 1 %, F = 6 (us) | 19.4 | 20.1 | 19.6 | 13.8 |
| wake to 1 %, F = 6 (us) | 25.2 | 37.7 | 32.1 | 17.5 |

At F = 6 (110 kHz) a Q = 2 response needs about 27 us to settle to 1 %, so those two rows are given as
measured.

On the extracted transconductor, F = 255 at ff_cold first stayed in a limit cycle after the kick and after
wake-up, because the wiring on the buses and booster outputs raised Q there to 10.2 (2.1 on the schematic). A
resistor in series with each output-bus booster MIM ends it. In the CI run of 65b937b every kick and wake at
F = 167 and 255 with the Q = 2 code recovers at every corner (Results below), and at ff_cold and F = 255 the
kick recovers with Q codes 48 and 210 and misses its 8 us with Q code 40 (8.13 us). Wake at F = 6 still ends
away from its correct DC state at tt and ff_cold, and is open.

## Results

The figures below come from the clean-clone CI run of 65b937b, whose `signoff run
signoff/khn_biquad.toml` simulated khn_ota from its extracted layout (capacitance only) and the bias, the
common-mode detectors and the filter's passives from their schematics. Missed limits are marked and are on
the open list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| f0 at F = 55 (MHz) | 0.98 to 1.02 at tt, 0.663 to 1.323 | 1.006 | 0.719 | 0.790 | 1.281 |
| Q at F = 55, Q = 62 | 1.6 to 2.4 | 1.94 | 2.35 | 2.01 | 1.72 |
| Q at F = 6 (110 kHz) | 1.6 to 2.4 | 1.89 | 2.04 | 1.92 | 1.72 |
| Q at F = 167 (3 MHz) | 1.6 to 2.4 | 1.78 | 2.60 (missed) | 1.80 | 1.71 |
| gain error, LP, HP and BP peak (dB) | 1 at tt, 2 | 0.67 | 1.47 | 0.89 | 1.54 |
| LP THD, 100 mVpp at 100 kHz (dBc) | -40 (stretch -46) | -70.8 | -56.7 | -60.5 | -72.6 |
| LP noise, 1 kHz to 10 MHz (uV rms) | 400 | 358 | 435 (missed) | 303 | 344 |
| CM loop margin, HP node (deg) | 45 | 81.5 | 81.5 | 81.9 | 80.0 |
| CM loop margin, HP node, pins unloaded (deg) | 45 | 78.4 | 77.9 | 78.7 | 77.3 |
| bus booster loop margin, worst of six loops at F = 0 and 255 (deg) | 45 | 51.1 | 51.1 | 54.0 | 50.7 |
| output CM distance from VCM (mV) | 50 | 0.5 | 6.6 | 6.3 | 6.5 |
| wake-up time from PD release, F = 55 (us) | 8 | 5.10 | 6.09 | 6.30 | 5.50 |
| wake-up time, F = 167 / 255 (us) | 8 | 4.84 / 4.55 | 4.38 / 4.24 | 5.93 / 5.57 | 5.22 / 4.92 |
| kick recovery, F = 167 / 255 (us) | 8 | 1.96 / 2.14 | 2.27 / 2.28 | 1.75 / 1.87 | 1.91 / 4.42 |
| kick recovery, F = 6 (us) | measured | 18.6 | 20.7 | 16.6 | 13.9 |
| wake-up time, F = 6 (us) | measured | no figure | 39.8 | 25.7 | no figure |
| supply power in operation (mW) | 1.2 at tt | 0.943 | | | |
| supply current in power-down (uA) | 10 at ff, 125 C | | | | 1.01 at 125 C |
| backward DC steps, one transconductor | 0 | 0 | 0 | 0 | 0 |
| smallest DC step, one transconductor (LSB) | 0.6 | 0.72 | 0.81 | 0.74 | 0.53 (missed) |
| lowest and highest f0 over F (kHz, MHz) | 110, 3 | 24.2, 5.49 | 16.0, 3.83 | 18.7, 4.23 | 36.3, 6.65 |
| backward f0 steps over F | 0 | 9 (missed) | 2 (missed) | 10 (missed) | 27 (missed) |

At ff_cold and F = 255 the kick recovers in 8.13 us with Q code 40 (missed), 5.65 us with Q code 48 and 1.87 us
with Q code 210, with under 0.005 mV of late swing. Over ten fixed-seed mismatch samples at tt, f0 at F = 55 ranges
from 0.998 to 1.009 MHz, Q from 1.94 to 1.98 and THD from -69.9 to -44.8 dBc. The f0 sweep stops at F = 1 or F = 4 in eight of the ten mismatch samples, whose
low-pass phase has not fallen by 90 degrees within that code's frequency sweep, and the other two step down
at 10 and 13 codes. Wake at F = 6 ends away from VCM at tt and ff_cold (open).

## Plots

Both plots were made by `make plots` from tt runs of the resp and sweep benches at revision 3ca31e6, on the
schematic and before the transconductor was drawn, at the Q code 70 that their captions give. They have not
been made again since, so their curves differ from the figures above.

![Low-pass, band-pass and high-pass response at F = 55, Q = 70, tt](img/response_tt.png)

![Pole frequency over the F word at Q = 70, tt](img/f0_code_tt.png)
