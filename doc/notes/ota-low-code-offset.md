# Transconductor: offset at the low codes

At F = 0 to 15 the upper four bits are low, so the output bus of each side carries only its fixed sink
(2.5 uA), its fixed load (1.25 uA) and the common-mode share (1.25 uA). None of these currents passes through
the ladder, so their mismatch reaches the integrator node undivided. The boosters add a fourth source. Their
Vgs mismatch sets a DC voltage between the output bus and the dump bus of a side, and that voltage drives
current through the ladder into the output.

An integrator holds its input at I_os/(α·G_u), where I_os is the difference of the two output currents. One
khn_ota reads α·G_u = 0.42 uS at F = 1 and 2.35 uS at F = 6 (tt, schematic). The budget for Gm4 and Gm5 is
50 nA rms at F = 6 and about 15 nA rms at F = 1, where the sweep row over mismatch starts.

## Hand calculation

The kit's mismatch models draw only a threshold shift per MOS device, σVT = A_VT/sqrt(W·L), with A_VT of
5.456 mV·um for nfet_01v8_lvt and 10.89 mV·um for pfet_01v8_lvt. The oxide term that would give a β mismatch
is commented out in the models, so σβ is zero here. A res_high_po resistor draws its body sheet resistance with
2.06 %/sqrt(w·l) and its head (345.8 Ω/(w + 0.156) in series) with 6.3 %/sqrt(w). A narrow or short resistor is
therefore set by its head.

For a degenerated current source we use

- MOS: σI = gm·σVT/(1 + gm·R)
- resistor: σI = I·(σR/R)·gm·R/(1 + gm·R)

and multiply by sqrt(2) for the two sides. For the boosters, σVgs is σVT of the booster plus the current
mismatch of its PMOS load divided by the booster's gm/Id. The voltage between the output and dump buses of a
side has sqrt(2)·σVgs, and the two sides add once more. A 1 mV shift of one booster's Vgs moves I_os by
13.1 nA at F = 1, 2 and 4 and by 19.6 nA at F = 3 and 6 (one or two ladder legs on the output bus).

Operating points are from one khn_ota with khn_bias at tt, inputs at 0.36·VDD, both outputs tied through a 0 V
source and the common mode left to the one-node CMFB through a detector, as Gm4 is wired in khn_filter.

## Budget by device

Undivided differential offset of one integrator transconductor, tt, rms, in nA. "Hand" is the calculation
above. "Probe" switches the mismatch of one group on at a time on a scratch copy of the netlist (every other
device at mult = 1e8, which the kit uses only in its mismatch terms) and takes the rms over seeds 1 to 20 of the
probe above, so it carries about 16 % of sampling error.

First cut (07df6ef):

| Source | Devices | Size | Current (uA) | σ per device | Hand F = 1 | Probe F = 1 | Hand F = 6 | Probe F = 6 |
|---|---|---|---|---|---|---|---|---|
| fixed sink MOS | xsfp/n | nfet_01v8_lvt 7.5/4 | 2.58 | 1.00 mV | 35.2 | 36.9 | 35.2 | 36.9 |
| fixed sink resistor | xrsfp/n | 0.69 x 30.4, 14.9 kOhm | 2.58 | 0.48 % | 6.6 | 6.8 | 6.6 | 6.8 |
| fixed load MOS | xlfp/n | pfet_01v8_lvt 5/2.5 | 1.30 | 3.08 mV | 24.4 | 14.8 | 24.4 | 14.8 |
| fixed load resistor | xrlfp/n | 0.69 x 217.6, 103.2 kOhm | 1.30 | 0.17 % | 1.8 | 1.3 | 1.8 | 1.3 |
| common-mode share MOS | xcsp/n | pfet_01v8_lvt 5/2.5 | 1.29 | 3.08 mV | 24.3 | 23.0 | 24.4 | 23.0 |
| common-mode share resistor | xrcsp/n | 0.69 x 217.6, 103.2 kOhm | 1.29 | 0.17 % | 1.8 | 2.5 | 1.8 | 2.5 |
| booster Vgs | xbp, xbn, xbda, xbdb | nfet_01v8_lvt 30/0.5 | 2.56 | 1.41 mV | 36.9 | 25.3 | 55.2 | 37.7 |
| booster load | xlbp, xlbn, xlbda, xlbdb | pfet_01v8_lvt 6/5 | 2.56 | 0.53 mV at bus | 14.0 | 7.5 | 20.9 | 11.2 |
| rest of the cell (divided or CM only) | | | | | | 1.1 | | 5.6 |
| total | | | | | **63.5** | **53.5** | **77.2** | **61.2** |

This revision (26e6446):

| Source | Devices | Size | Current (uA) | σ per device | Hand F = 1 | Probe F = 1 | Hand F = 6 | Probe F = 6 |
|---|---|---|---|---|---|---|---|---|
| fixed sink MOS | xsfp/n | nfet_01v8_lvt 25.5/16 | 2.55 | 0.27 mV | 9.2 | 9.7 | 9.2 | 9.7 |
| fixed sink resistor | xrsfp/n | 1.38 x 60.8, 14.6 kOhm | 2.55 | 0.24 % | 3.0 | 3.1 | 3.0 | 3.1 |
| fixed load MOS | xlfp/n | pfet_01v8_lvt 21.5/10 | 1.24 | 0.74 mV | 5.9 | 4.0 | 5.9 | 4.0 |
| fixed load resistor | xrlfp/n | 0.69 x 217.6, 103.2 kOhm | 1.24 | 0.17 % | 1.7 | 1.8 | 1.7 | 1.8 |
| common-mode share MOS | xcsp/n | pfet_01v8_lvt 10/5 | 1.33 | 1.54 mV | 12.4 | 8.6 | 12.4 | 8.6 |
| common-mode share resistor | xrcsp/n | 0.69 x 217.6, 103.2 kOhm | 1.33 | 0.17 % | 1.9 | 1.9 | 1.9 | 1.9 |
| booster Vgs | xbp, xbn, xbda, xbdb | nfet_01v8_lvt 42/0.7 | 2.57 | 1.01 mV | 26.4 | 22.1 | 39.4 | 32.9 |
| booster load | xlbp, xlbn, xlbda, xlbdb | pfet_01v8_lvt 6/5 | 2.57 | 0.52 mV at bus | 13.8 | 10.4 | 20.6 | 15.5 |
| rest of the cell (divided or CM only) | | | | | | 1.1 | | 5.7 |
| total | | | | | **34.2** | **28.2** | **47.6** | **39.4** |

The same probe with every device in the draw reads 33.4 nA at F = 1 and 44.1 nA at F = 6 over seeds 1 to 20
(44.7 nA at F = 1 in the first cut). The CMFB sense pairs, tails and mirrors give no differential current in
either path of Gm4 and Gm5, because the one-node path acts on both shares through cmp.

F = 6 is inside its 50 nA by the hand figure (47.6 nA) and the probe (39.4 nA). F = 1 is about twice its
15 nA. The boosters and their loads now lead at every low code. Their figure grows with the number of ladder
legs on the output bus, and four devices are few enough that 20 seeds scatter by a third (25 and 30 nA at
F = 1 for the same first-cut boosters drawn in two netlists), so the hand figure is the one to budget with.
Reaching 15 nA at F = 1 needs the booster term below about 10 nA. Bigger boosters cost the output-bus loop its
margin (see the attempts), so the remaining lever is a dump-bus booster that holds the dump bus at the output
bus's voltage, with its own offset budgeted against the ladder's 13 nA per mV.

## Filter runs

Every run below is on the schematic at tt, ten fixed-seed samples, with the command
`signoff sim signoff/khn_biquad.toml resp --corner tt --schematic --samples 10 --at fcode=...  -j 2`.

| Revision | F | Samples with figures | f0 (kHz) | q | resp_err_db, largest |
|---|---|---|---|---|---|
| 07df6ef (first cut) | 4 | 8 of 10 | 72.9 to 75.3 | 2.00 to 2.02 | 0.21 |
| 07df6ef (first cut) | 6 | 8 of 10 | 110.8 to 112.8 | 2.00 to 2.02 | 0.21 |
| 9576126 | 1 | 8 of 10 | 18.4 to 19.9 | not read | not read |
| 9576126 | 2 | 10 of 10 | 37.1 to 38.3 | 1.99 to 2.03 | 0.29 |
| 9576126 | 3 | 10 of 10 | 55.6 to 57.3 | 1.98 to 2.02 | 0.29 |
| 9576126 | 4 | 10 of 10 | 74.0 to 75.2 | 2.02 to 2.05 | 0.19 |
| 9576126 | 6 | 10 of 10 | 111.0 to 112.6 | 2.01 to 2.04 | 0.18 |
| 26e6446 | 1 | 10 of 10 | 18.7 to 20.1 | 1.91 to 1.99 | 0.73 |
| 26e6446 | 2 | 10 of 10 | 37.8 to 38.6 | 1.99 to 2.02 | 0.23 |
| 26e6446 | 3 | 10 of 10 | 56.7 to 57.8 | 1.98 to 2.02 | 0.22 |
| 26e6446 | 4 | 10 of 10 | 74.7 to 75.8 | 2.01 to 2.05 | 0.23 |
| 26e6446 | 6 | 10 of 10 | 112.1 to 113.5 | 2.00 to 2.04 | 0.23 |

Without mismatch F = 1 reads 20.2 kHz and F = 6 113.0 kHz at 26e6446. The F = 1 to 3 runs of 26e6446 were
made on a copy of 9576126 with the booster change applied, which differs from 26e6446 in comments only.

In the first cut the failing samples were common-mode failures at F = 4 and 6 (LP +60 and +62 mV, BP +56 and
+55 mV against the 50 mV check). The NMOS mirror of the one-node path had its 4 um diode in another model bin
than its 8 um output, so the ratio read 2.46 instead of 2 and every integrator's common mode sat 24 mV high at
the low codes, with about 20 mV rms of sense-pair offset on top. With one bin and a pair of 12 by 1.5 um, the
probe reads -0.2 mV at F = 1 without mismatch and 3.5 mV rms over seeds 1 to 20.

At F = 1 the three recorded attempts were:

1. 9576126: fixed sinks, fixed loads, shares and the one-node pair as in the table above, and 50 fF on each
   output-bus booster output. Two samples fail the common-mode check (LP -56 mV, BP -50 mV), in both cases
   with the integrators held 100 to 170 mV apart differentially, so the cause is the differential offset.
2. Boosters at four times the area (60 by 1 um, W/L kept). The bus fell 26 mV at tt and a scratch loop probe
   read about 30 degrees on the output-bus booster at F = 0, so the filter was not run.
3. 26e6446: boosters at twice the area (42 by 0.7 um) and 100 fF on each output-bus booster output. Every
   sample responds, but the integrators still sit up to 127 mV apart at F = 1 (LP, sample 2) and f0 spreads
   by 7 %, so F = 1 keeps little room.

The ten-sample sweep that the monotonic row judges was not run, so that row's figure at F = 1 to 3 is open.

## Common mode over the code

The one-node path gives G_cm = 9.8 uS on each output (8.8 uS in the first cut, measured on the probe). The
share can move by its own 1.25 uA, but the switched loads deliver about 3 % less than the steered sinks at the
top codes, and that error over 9.8 uS sets the common mode there. From the cmloop operating points (BP common
mode against VCM, mV):

| Revision | Corner | F = 0 | F = 55 | F = 255 |
|---|---|---|---|---|
| 07df6ef (first cut) | tt | +25.7 | +3.7 | -57.4 |
| 07df6ef (first cut) | ff_cold | +30.1 | +7.0 | -89.1 |
| 26e6446 | tt | +1.9 | -16.9 | -71.1 |
| 26e6446 | ss_hot | +1.9 | -15.6 | -48.2 |
| 26e6446 | ss_cold | -2.3 | -13.3 | -92.4 |
| 26e6446 | ff_cold | +2.6 | -17.5 | -125.4 |

The first cut read nearer VCM at F = 255 only because its mirror error lifted every code by about 24 mV. The
spread from F = 0 to F = 255 at tt is 83 mV in the first cut and 73 mV now. With the present tracking error no
CMFB of this kind brings F = 255 inside 50 mV, because G_cm is (gm/Id of the pair)·(share)/2 and the share is
the floor. The booster margins at F = 255 are withheld by the bench at tt, ss_cold and ff_cold, as they were
at tt and ff_cold in the first cut.

## Loops, noise and power

`signoff sim signoff/khn_biquad.toml cmloop --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 -j 2`
at 26e6446, with the bench load. "Boosters at F = 0" is the smallest of the six booster loops there. pm_bus_deg
needs all twelve loops, so the bench prints it only at ss_hot, where F = 255 passes the common-mode check.

| Corner | pm_hp_deg | pm_bp_deg | pm_lp_deg | Boosters at F = 0 | pm_bus_deg | cm_offset_mv |
|---|---|---|---|---|---|---|
| tt | 78.5 | 76.0 | 76.0 | 53.7 | withheld | 27.1 |
| ss_hot | 75.8 | 76.4 | 76.4 | 52.0 | 52.0 | 15.6 |
| ss_cold | 79.7 | 79.3 | 79.3 | 58.0 | withheld | 37.1 |
| ff_cold | 80.0 | 75.1 | 75.1 | 53.4 | withheld | 44.2 |
| tt, first cut | 83.3 | 86.7 | 86.7 | 43.4 | withheld | 25.2 |
| ff_cold, first cut | 83.3 | 85.6 | 85.6 | 44.1 | withheld | 35.4 |

With the pins unloaded pm_hp_deg reads 73.8, 70.0, 75.8 and 75.9 degrees at tt, ss_hot, ss_cold and ff_cold,
and the other loops move by less than 0.5 degrees. cm_offset_mv is the high-pass node, which sits 27 mV below
VCM at tt. In the ten-sample runs at F = 4 and 6 its common mode reached -47 mV in two samples, close to the
benches' 50 mV check. Fixed loads 9 % wider (W = 23.5 um), which the integrators' share absorbs, moved it only to
-22.5 mV in one nominal resp run at tt, so that trim was not kept.

`signoff sim signoff/khn_biquad.toml noise --corner tt,ss_hot --schematic --samples 0 -j 2` and
`signoff sim signoff/khn_biquad.toml power --corner tt --schematic --samples 0`:

| Revision | vn_uv, tt | vn_uv, ss_hot | p_mw, tt |
|---|---|---|---|
| 07df6ef (first cut) | 364.3 | 424.8 | not run |
| 9576126 | 368.7 | 428.5 | 1.1533 |
| 26e6446 | 369.0 | 428.2 | 1.1528 |

The noise rose by about 4.5 uV at tt and 3.5 uV at ss_hot. On copies of 9576126, taking the fixed sinks, the
fixed loads or the output-bus booster capacitors back to their first-cut form one at a time gave back only 1.0,
1.3 and 0.9 uV at tt. At F = 55 Q moved from 1.86 to 1.88 with the band-pass common mode 17 mV lower, so part
of the rise comes through Q. We have not separated the two.

## Not run

The layout script still draws the first cut, so nothing here is extracted. The kick, wake, sweep, codes and
model benches were not run on this revision. The ten-sample sweep that the monotonic row counts
(`signoff sim signoff/khn_biquad.toml sweep --corner tt --schematic --samples 10 -j 2`) was started at 6b837fb and
stopped after 7 minutes, with 78 codes done without mismatch and 69 in sample 1, because a full run would take
about 25 minutes a sample. Up to that point sample 1 crossed -90 degrees at F = 1 to 6 within one sweep point of the
run without mismatch, and no sweep figure was printed.
