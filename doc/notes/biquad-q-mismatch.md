# Biquad: Q over mismatch

## Failure

With the extracted transconductor and 6.3 kOhm leads, Q at F = 55 and Q code 62 read 1.81 to 2.50 over the
ten fixed-seed mismatch samples at tt (sigma 0.21), against 1.6 to 2.4. Sample 1 read 2.50 against a nominal
1.95, and f0 moved by 2 % only (0.943 against 0.987 MHz). From `signoff sim signoff/khn_biquad.toml resp
--corner tt --samples 10 -j 2`.

## Cause

The sense pairs of every transconductor's common-mode loop turn a differential output into a differential bus
current. Each sense gate drives two unit halves, one into each output bus, and a unit is pfet_01v8_lvt at
W = 1.5 um and L = 0.35 um (15 mV sigma of Vt) in weak inversion, so a few millivolts of mismatch split its
0.65 uA unevenly between the buses. The uneven part of the signal current stays differential and acts as an
output conductance of either sign. On the integrators it shifts Q by its ratio to their transconductance,
about 10 uS at F = 55.

We measured it in the loop. A copy of the sign-off deck of sample 1 got zero-volt sources in the five
transconductor outputs and differential test currents into the band-pass and low-pass nodes. Three AC runs
(input, band-pass current, low-pass current) give each transconductor's forward and output admittance at
f0. Only ideal elements were added, so the mismatch draws stay those of sample 1, and a copy reproduces the
sample only when it runs with the sign-off run's .spiceinit (ngbehavior=hsa). Admittances are per
differential volt at f0.

| | nominal | sample 1 |
|---|---|---|
| output conductance, Gm4 (uS) | 0.008 | -0.40 |
| output conductance, Gm5 (uS) | 0.008 | -0.58 |
| output conductance, Gm1, Gm2, Gm3 (uS) | 0.006 each | 0.75, 0.54, 0.56 |
| transconductance and lag, Gm4 | 10.46 uS, 2.25 deg | 10.48 uS, 2.29 deg |
| transconductance and lag, Gm5 | 10.46 uS, 2.25 deg | 10.42 uS, 2.12 deg |
| transconductance and lag, Gm3 (Q code) | 11.73 uS, 2.87 deg | 11.74 uS, 2.91 deg |
| sense unit currents, Gm5 (uA, pair a to busp and busn, pair b to busp and busn) | 0.648 each | 0.468, 0.725, 0.641, 0.530 |
| sense unit currents, Gm4 (uA, same order) | 0.648 each | 0.508, 0.667, 0.820, 0.690 |

A negative output conductance on an integrator raises Q. To first order 1/Q falls by each integrator's
conductance over its transconductance, 0.039 for Gm4 and 0.059 for Gm5, which takes Q from 1.95 to about
2.4. The extra load on the high-pass node lowers the node resistance by 7 % and adds the rest.

The response rebuilt from the measured admittances gives 1.950 and 2.504 (the benches read 1.953 and 2.505).
Putting one term of sample 1 back to its nominal value takes Q down by:

| Term put back | Q shift removed |
|---|---|
| Gm5 output admittance | 0.31 |
| Gm4 output admittance | 0.24 |
| Gm1, Gm2, Gm3 output admittance | 0.06, 0.04, 0.04 |
| transconductance and excess phase of Gm2, Gm3, Gm4, Gm5 | 0.010, -0.003, 0.008, -0.011 |
| loads of the high-pass, band-pass and low-pass nodes | 0.003 or less |

The terms overlap, so they do not add up to the 0.55 of the sample. Excess phase and the Q-code
transconductor move Q by about 0.01, and the operating point barely moves. Sample 1 holds every bus within 3 mV
of nominal (0.420 V), the fold nodes of Gm4 and Gm5 10 mV high, the booster outputs within 8 mV (1.10 to
1.12 V), the sense tails within 7 mV and the output common modes within 16 mV.

A scratch deck in which every kit device carried its own mismatch factor confirmed the split. It reorders the
draws, so its seeds are not the sign-off samples. With every source of mismatch on, ten seeds read 1.59 to
2.27. With the sense pairs matched in every transconductor and every other device still mismatched, they read
1.94 to 1.99.

## Attempts

Each figure is from `signoff sim signoff/khn_biquad.toml resp --corner tt --samples 10 -j 2`, and from `cmloop
--corner ff_cold --samples 0` for bus_pm, with the extracted transconductor.

1. Common-mode detectors ahead of the sense pairs (khn_filter only). Both sense inputs of Gm1 to Gm3 go to
   the midpoint of the summing resistor, now split in two halves of l = 62.5. Both sense inputs of Gm4 and
   Gm5 go to the joined sources of two native followers (nfet_03v3_nvt, W = 5 um, L = 0.9 um) on their
   outputs, with one 5 uA sink from khn_bias per pair. A third pair on VCM gives those two transconductors
   a reference with the same level shift (0.04 to 0.15 V over the corners). A differential output reaches
   the sense pairs only through the followers' mismatch, and then as common mode. Q over the ten samples read 1.909 to 1.978 (sigma 0.021),
   with a nominal 1.94 at 0.991 MHz. bus_pm at ff_cold fell from 35.1 to 32.4 degrees, at the output-bus
   loop of Gm4 at F = 255, where the filter's Q is near 10 at ff_cold (10.8 against 10.2 before, from resp
   with `--at fcode=255`). With only the band-pass and low-pass detectors it read 32.2, with only the
   high-pass midpoint 33.2.
2. As 1, with the integrating MIMs at 38.7 um in place of 38.6 um to bring f0 back to 0.987 MHz. bus_pm read
   33.5 (Gm4 output bus, F = 255). This loop does not follow f0 alone.
3. As 1, with a 30 fF MIM (w = l = 3.9 um) straight on each band-pass and low-pass output, ahead of the lead,
   and the integrating MIMs at 38.5 um. Kept. Scratch runs on the way, each bus_pm at ff_cold and f0 at tt:

   | Variant | f0 at tt (MHz) | Q at F = 255, ff_cold | bus_pm (deg) |
   |---|---|---|---|
   | 30 fF ideal, MIMs 38.6 um | | 8.7 | 37.7 |
   | 30 fF MIM, MIMs 38.6 um | 0.981 | | 37.4 |
   | 30 fF MIM, MIMs 38.4 um | 0.990 | | 32.6 |
   | 45 fF MIM, MIMs 38.4 um | 0.985 | | 34.5 |
   | 30 fF MIM, MIMs 38.5 um (kept) | 0.985 | 9.8 | 35.7 |
   | 30 fF ideal on the high-pass outputs, MIMs 38.6 um | | 12.3 | 27.7 |

   Capacitance straight on the band-pass and low-pass nodes lowers the Q of the resonance at F = 255 that the
   output-bus boosters see, and so helps them, while the same on the high-pass node raises it. The margin
   still moves by several degrees for a few tenths of a percent of f0.

## Result

Schematic of khn_filter, khn_bias and khn_cmdet with the extracted khn_ota, from `signoff sim
signoff/khn_biquad.toml BENCH --corner C --samples 0`, and `--samples 10` for the mismatch row. Before is the
same runs on the previous revision.

| Figure | before | now |
|---|---|---|
| Q at F = 55, ten samples at tt | 1.81 to 2.50 | 1.921 to 1.991 |
| f0 and Q at F = 55, tt | 0.987 MHz, 1.953 | 0.985 MHz, 1.950 |
| f0 and Q at F = 55, ss_hot | 0.704 MHz, 2.361 | 0.703 MHz, 2.357 |
| f0 and Q at F = 55, ss_cold | 0.776 MHz, 2.020 | 0.774 MHz, 2.018 |
| f0 and Q at F = 55, ff_cold | 1.262 MHz, 1.720 | 1.261 MHz, 1.717 |
| Q at F = 167, tt, ss_hot, ss_cold, ff_cold | 1.830, 2.650, 1.841, 1.844 | 1.841, 2.667, 1.856, 1.852 |
| Q at F = 6, tt | 1.910 | 1.903 |
| LP noise at tt and ss_hot (uV rms) | 368, 446 | 366, 443 |
| bus_pm at ff_cold (deg) | 35.1 | 35.7 |
| bus_pm at ff_cold, pins unloaded (deg) | 13.0 | 13.6 |
| common-mode loop margins at ff_cold, HP, BP, LP (deg) | 76.3, 91.3, 91.3 | 75.3, 91.1, 91.1 |
| power at tt (mW) | 0.917 | 0.943 |
| power-down current at ff_cold, 125 C (uA) | 1.006 | 1.007 |
| LP THD at tt, nominal and ten samples (dBc) | -76.0, -74.5 to -48.1 | -70.9, -69.2 to -45.4 |

The mismatch spread of Q is now about that of the rest of the circuit. The detectors take 15 uA more from the
supply. Q at the 3 MHz code at ss_hot, an open row, rose by 0.017.

THD got 3 to 10 dB worse in most runs, and the worst sample (10) moved from -48.1 to -45.4 dBc, still 5 dB
inside the limit. We have not traced it. The followers with joined sources detect the common mode with an
even-order error, which is the likely path.

The kick bench (`signoff sim signoff/khn_biquad.toml kick --corner tt` and `--corner ff_cold`) recovers at
F = 167 in 1.92 us at tt (1.33 before) and 1.94 us at ff_cold. At F = 255 and tt it recovers in 3.04 us at
Q code 62 (3.02 before) and 4.66 us at 40 (6.38 before). Q code 210 at tt stays in a limit cycle before and
after (577 and 580 mV late swing), as do Q codes 40, 62 and 210 at ff_cold (606, 560 and 579 mV, against 608,
682 and 546 before). The wake bench was not run again.

## Trial without the 30 fF MIMs

The 30 fF MIMs on the band-pass and low-pass outputs came in for bus_pm, before the 200 kOhm resistors in front
of the output-bus booster MIMs took the filter's resonance off those loops (note on the booster loop margin).
We tried the filter without them in two variants, one with the integrating MIMs left at 38.5 um and one with
them back at 38.6 um, their size before the small MIMs. Neither is kept.

Each figure is from `signoff sim signoff/khn_biquad.toml BENCH --corner C --samples 0 -j 1`, with cmloop at tt
and ff_cold, resp at tt, ss_hot and ff_cold (its runs include F = 167), noise at ss_hot and kick at ff_cold,
on the extracted khn_ota. The first column is the same runs on the circuit as it stands, which give the
figures of the clean-clone sign-off run of 270efaf.

| Figure | with the MIMs | without, 38.5 um | without, 38.6 um |
|---|---|---|---|
| f0 at F = 55, tt, ss_hot, ff_cold (MHz) | 0.982, 0.702, 1.252 | 0.992, 0.709, 1.265 | 0.988, 0.706, 1.259 |
| Q at F = 55, tt, ss_hot, ff_cold | 1.962, 2.363, 1.740 | 1.954, 2.355, 1.732 | 1.950, 2.347, 1.731 |
| Q at F = 167, tt, ss_hot, ff_cold | 1.804, 2.600, 1.744 | 1.776, 2.562, 1.718 | 1.763, 2.529, 1.711 |
| peak gain error at F = 55, tt, ss_hot, ff_cold (dB) | 0.764, 1.537, 1.518 | 0.781, 1.567, 1.559 | 0.773, 1.552, 1.567 |
| LP noise at ss_hot (uV rms) | 441.8 | 443.5 | 441.9 |
| bus_pm at tt, pins loaded and unloaded (deg) | 51.12, 51.08 | 51.11, 51.06 | 51.11, 51.06 |
| bus_pm at ff_cold, pins loaded and unloaded (deg) | 50.65, 50.65 | 50.65, 50.65 | 50.65, 50.65 |
| HP common-mode margin, pins unloaded, tt and ff_cold (deg) | 78.39, 77.33 | 78.39, 77.33 | 78.39, 77.33 |
| kick recovery at ff_cold, Q code 62, F = 167 and 255 (us) | 1.89, 2.49 | 1.87, 2.43 | 1.90, 3.40 |
| kick recovery at ff_cold, F = 255, Q codes 40 and 210 (us) | 6.36, 1.87 | 12.99, 1.86 | 3.65, 1.87 |

The band-pass and low-pass common-mode margins moved by 0.06 degrees or less. bus_pm at ff_cold comes from
the dump-bus loop of Gm5 at F = 0 in every variant, and the output-bus loops at F = 255 that the small MIMs were
added for read 62.8 and 59.5 degrees with them and 62.9 and 59.6 without. The MIMs no longer hold up bus_pm.

With the integrating MIMs unchanged, f0 rises by 1 %, and at F = 255 and Q code 40 the kick at ff_cold has not
settled at the end of the record (13.2 mV of late swing), so kick_q_range and its late-swing row fail. Noise at
ss_hot also rises by 1.7 uV. With the integrating MIMs at 38.6 um, the same kick recovers in 3.65 us and Q at
the 3 MHz code at ss_hot falls from 2.60 to 2.53, still above 2.4. That variant loses elsewhere. The peak gain
error at ff_cold rises from 1.52 to 1.57 dB, above the 1.54 dB worst case of the sign-off run, Q at F = 167
falls toward its lower limit at tt and ff_cold, and the kick at F = 255 and Q code 62 at ff_cold takes 3.40 us
against 2.49. The recovery at Q code 40 went from 6.4 to 13.0 to 3.7 us over these three circuits, which differ
by about 1 % of the node capacitance, so it is as fragile as the booster loops were before the resistors and
cannot be counted as a gain. The MIMs stay.

Neither variant was run at ss_cold, nor with the sweep, thd, wake, power or codes benches, nor over the
mismatch samples.
