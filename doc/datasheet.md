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
| f0 = 1 MHz | F = 55 | chosen at tt from the resp bench (0.985 MHz, extracted) |
| Q = 2 | Q = 62 | chosen at tt from the resp bench at F = 55 (1.95, extracted) |
| f0 = 110 kHz | F = 6 | 114 kHz at tt (resp bench, extracted) |
| f0 = 3 MHz | F = 167 | 3.21 MHz at tt (resp bench, extracted) |

## Overload and stable Q codes

Each output bus of the transconductors carries a shunt that turns on only once its cascode has cut off, so
the filter comes back from an overload instead of locking into a limit cycle. At F = 255 and ff_cold, the
fastest case, the Q codes 40 to 210 recover from an 0.8 V differential kick of 0.5 us on a 100 mV DC input.
Q codes up to 34 and from 245 up can stay in a limit cycle after such a kick at that code, and 220 and 230
recover or not depending on the width of the kick. These codes were run one by one on the schematic
(`signoff sim signoff/khn_biquad.toml kick --corner ff_cold --at fcode=255 --at qcode=N --samples 0`, 91 codes
from 1 to 250), so the range is sampled rather than proven for every code. Use Q codes 40 to 210 at the top
frequency codes.

Recovery and wake from the Q = 2 code, on the schematic (same command at each corner):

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

On the extracted transconductor the kick rows were run again (`signoff sim signoff/khn_biquad.toml kick
--corner tt,ss_hot,ss_cold,ff_cold --samples 0`, and the same for wake). F = 167 recovers at every corner in
1.3 to 2.7 us and wakes in 4.0 to 5.7 us, and F = 255 recovers and wakes at tt, ss_hot and ss_cold. At ff_cold
and F = 255 the filter stayed in a limit cycle after the kick and after wake-up, because the wiring on the buses
and booster outputs raised Q there to 10.2 (2.1 on the schematic). With a resistor in series with each
output-bus booster MIM (same commands with `--at fcode=F --at qcode=N`), every kick and wake at F = 167 and 255
recovers at every corner, at ff_cold and F = 255 in 6.24 us with the Q = 2 code and in 2.13 and 1.04 us with Q
codes 40 and 210. Wake at F = 6 ended with the outputs away from their correct DC state at tt and ff_cold
before the resistors, and was not run again. It is open. The range of Q codes above holds for the schematic,
and the extracted netlist was run at Q codes 40, 62 and 210 only.

Power-down shorts IREF to VSS, opens the VCM divider and clamps every bias gate. The outputs drift towards VDD
while the macro is off. The wake-up time below is measured from the release of PD with a DC input until every
output stays within 1 % of the settled low-pass output.

## Results

The figures below come from one `signoff run signoff/khn_biquad.toml` of this revision on the schematic
netlists (kit models, no extraction). The f0 sweeps at ss_hot and ff_cold took longer than that run's
30-minute limit per simulation, so their two entries come from `signoff sim` of the sweep bench at those
corners with the 90-minute limit that the configuration now sets. Missed limits are marked and are on
the open list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| f0 at F = 55 (MHz) | 0.98 to 1.02 at tt, 0.663 to 1.323 | 1.002 | 0.683 | 0.803 | 1.266 |
| Q at F = 55, Q = 61 | 1.6 to 2.4 | 2.00 | 2.55 (missed) | 1.99 | 1.76 |
| Q at F = 6 (110 kHz) | 1.6 to 2.4 | 1.90 | 2.09 | 1.93 | 1.74 |
| Q at F = 167 (3 MHz) | 1.6 to 2.4 | 2.21 | 4.11 (missed) | 1.94 | 2.23 |
| gain error, LP, HP and BP peak (dB) | 1 at tt, 2 | 0.58 | 1.85 | 0.28 | 1.38 |
| LP THD, 100 mVpp at 100 kHz (dBc) | -40 (stretch -46) | -77.6 | -51.3 | -69.4 | -77.8 |
| LP noise, 1 kHz to 10 MHz (uV rms) | 400 | 383 | 479 (missed) | 317 | 379 |
| CM loop margin, HP node (deg) | 45 | 65.3 | 62.1 | 67.9 | 64.9 |
| CM loop margin, HP node, pins unloaded (deg) | 45 | 48.6 | 47.1 | 57.0 | 49.4 |
| CM loop margin, BP and LP nodes (deg) | 45 | 91.3 | 92.2 | 91.5 | 90.5 |
| bus booster loop margin (deg) | 45 | 59.1 | 60.5 | 60.4 | 57.2 |
| output CM distance from VCM (mV) | 50 | 1.1 | 16.2 | 11.5 | 10.1 |
| wake-up time from PD release (us) | 8 | 4.79 | 6.62 | 6.01 | 5.24 |
| supply power in operation (mW) | 1.2 at tt | 0.874 | | | |
| supply current in power-down (uA) | 10 at ff, 125 C | | | | 0.417 at 125 C |
| backward DC steps, one transconductor | 0 | 0 | 0 | 0 | 0 |
| smallest DC step, one transconductor (LSB) | 0.6 | 0.70 | 0.80 | 0.77 | 0.53 (missed) |
| lowest and highest f0 over F (kHz, MHz) | 110, 3 | 24.7, 5.37 | 15.6, 3.56 | 18.6, 4.24 | 35.9, 6.68 |
| backward f0 steps over F | 0 | 4 (missed) | 3 (missed) | 5 (missed) | 20 (missed) |

Over ten fixed-seed mismatch samples at tt, Q at F = 55 ranges from 1.77 to 2.20 and THD from -72.0 to
-52.7 dBc. With the extracted transconductor and the common-mode detectors, Q at F = 55 ranges from 1.92 to
1.99 over the same samples (`signoff sim signoff/khn_biquad.toml resp --corner tt --samples 10`), against
1.81 to 2.50 before the detectors, and THD from -69.2 to -45.4 dBc (thd bench, same options). The f0 sweep
fails in every mismatch sample at F = 1, whose low-pass phase has not fallen by 90 degrees at the end of that
code's frequency sweep, so the backward-step count over mismatch is not measured.

The wake-up time is 4.8 us at tt and 6.6 us at worst (ss_hot), from the release of PD with a 100 mV DC input
at F = 55 and Q = 61 until every output stays within 1 % of the settled low-pass output.

## Plots

Both plots are made by `make plots` from fresh tt runs of the resp and sweep benches on the schematic.

![Low-pass, band-pass and high-pass response at F = 55, Q = 70, tt](img/response_tt.png)

![Pole frequency over the F word at Q = 70, tt](img/f0_code_tt.png)
