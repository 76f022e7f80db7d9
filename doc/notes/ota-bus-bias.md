# Transconductor: bus bias that follows the code

## Design

Each bus of khn_ota is biased in proportion to its share of the signal (the plan's section "Output bias that follows the code"). The unit is I_b/16, 1.25 uA at tt, where I_b is the 20 uA tail of one side. The upper four bits steer four groups of 8, 4, 2 and 1 units between the output bus and the dump bus of each side, and a fixed sink of two units (the floor and one unit) sits on every bus. The output bus then sinks floor(N/16)+1 units plus the floor, the dump bus 16-floor(N/16) units plus the floor.

The PMOS loads follow the output bus. A fixed unit feeds each output, and four groups of the same sizes are switched in series by bn7 to bn4. The remaining unit, the floor, is the common-mode share of the CMFB (xcsp, xcsn) in the integrators Gm4 and Gm5, and the current that the sense pairs steer into the output buses in Gm1 to Gm3.

| Group | Units | Sink (nfet_01v8_lvt, L=4) | Sink resistor (w=0.69) | Load (pfet_01v8_lvt, L=2.5) | Load resistor (w=0.69) | Load switch (pfet_01v8, L=0.3) |
|---|---|---|---|---|---|---|
| b7 | 8 | W=30 | l=7.6 | W=40 | l=27.2 | W=19.2 |
| b6 | 4 | W=15 | l=16.3 | W=20 | l=55.5 | W=9.6 |
| b5 | 2 | W=7.5 | l=33.7 | W=10 | l=112.1 | W=4.8 |
| b4 | 1 | two W=7.5 in series | l=68.6 | two W=10 in series | l=225.4 | W=2.4 |
| NMOS reference | 4 | W=15 diode | l=16.45 | two W=10 (one cascoded at vcp) | l=55.5, shared | |

Every resistor of n units is n·(l_1+1.11 um)-1.11 um long, where l_1 is the one-unit length. The 1.11 um is the 0.247 um length offset of res_high_po plus its contact head, which counts for about 0.87 um of body at w=0.69 um.

## What the share absorbs

The share that the CMFB must supply is whatever the loads leave unbalanced on the output bus. Two errors grow with the code:

- the switched loads against the switched sinks, weighted by floor(N/16) units
- the tails against the folding sinks, because the excess of a tail over its folding sink reaches the output bus through the ladder, weighted by α·I_b

Both weights are close to N/12.8 uA at every code, so an error of the PMOS units against the NMOS units moves the share by up to 0.39 uA per percent at F = 255.

The first cut (07df6ef) moved the integrators' share from 1.28 to 1.92 uA between F = 0 and 255 at tt, and the band-pass common mode from +29 to -58 mV. We found four causes, all measured at F = 255 on the schematic:

- The switched loads had 0.22 V of Vds at tt and 0.16 V at ss_cold, 60 and 45 mV above Vdsat, and delivered 2.5 % (tt) to 4.2 % (ff_cold) less than the sinks.
- The PMOS unit that fed the NMOS reference sat at 1.1 V (tt) to 1.34 V (ff_cold) of Vds, so the NMOS unit ran 1 to 2 % above the ib diode.
- The 2-unit load and both 1-unit groups used w=0.35 um or a body-only length scaling. The b5 loads delivered 3.2 % less per unit than the b7 loads, the b6 and b5 sinks 2.6 and 3.7 % more than the b7 sinks.
- The 1-unit sink was W=3.75 um, which falls in another model bin of nfet_01v8_lvt and ran 3.9 % weak per unit even with a resistor 11 % short. The W=5 um load of that group is in another bin of pfet_01v8_lvt as well.

## Fix

- vcp is about 0.1 V lower (xrvcp 61 to 81 um in khn_bias), which gives the switched loads 0.31 V of Vds at tt and F = 255, and the load switches were made lvt. With pfet_01v8 switches the lower vcp left 0.19 V across the b7 switch at ss_hot. The switches are now pfet_01v8 again, at L = 0.3 um and 2.4 times the width, because the lvt switches leaked at 125 C (Transconductor: leakage of the load switches).
- Every resistor length counts the head as above, and every group keeps w=0.69 um.
- The 1-unit groups are two devices of the next group's width in series, so all sinks and all loads stay in one model bin each.
- The NMOS reference is half a unit (5 uA, was 10 uA), fed by two PMOS quarters from one resistor. One quarter sees the loads' drain voltage through a cascode at vcp (xnc), the other the full drain voltage like the tails. The NMOS unit then sits between a load unit and a tail unit, so the two errors above cancel. xrnd is 1 % longer than two units, which moves the NMOS unit up by about 0.35 % and splits the remaining error between ss_hot and the cold corners.

The load cascodes keep at least 0.25 V of Vds, at ss_hot and F = 0. The fixed sinks (xsf*) and fixed loads (xlf*) still scale the body alone (l=30.4 against 33.7, l=217.6 against 225.4). That error does not change with the code and only sets where the share sits.

## Figures

Schematic, `signoff sim signoff/khn_biquad.toml BENCH --corner C --schematic --samples 0`, on af4db96 unless named. The share and the common modes come from operating points of the resp bench's netlist, with the F and Q sources stepped in a scratch control section.

Common-mode share xcsp of Gm4 in uA, and band-pass common mode against VCM in mV, Q = 62:

| Corner | Revision | F = 0 | F = 16 | F = 128 | F = 239 | F = 255 | BP common mode over F |
|---|---|---|---|---|---|---|---|
| tt | 07df6ef | 1.28 | 1.25 | 1.48 | 1.92 | 1.92 | +29 to -58 |
| tt | af4db96 | 1.26 | 1.28 | 1.25 | 1.23 | 1.26 | +26 to +31 |
| ss_hot | af4db96 | 1.68 | 1.68 | 1.63 | 1.57 | 1.57 | +26 to +38 |
| ss_cold | af4db96 | 0.93 | 0.95 | 0.96 | 0.98 | 1.01 | +23 to +34 |
| ff_cold | 07df6ef | 0.99 | 0.95 | 1.31 | 1.78 | 1.77 | +34 to -86 |
| ff_cold | af4db96 | 0.95 | 1.00 | 0.99 | 1.00 | 1.05 | +22 to +35 |

The unit is 1.64 uA at ss_hot and about 0.95 uA at the cold corners. The share moves by at most 0.11 uA over the code at any corner, against 0.67 uA at tt and 0.83 uA at ff_cold in the first cut. Gm5 reads within 0.02 uA of Gm4. The common mode left is the CMFB's own offset at a nominal share, +27 to +35 mV at F = 0, and does not change with the code by more than 12 mV.

High-pass common mode against VCM in mV, and the current that Gm3's sense pairs steer into its output bus in uA, over Q = 0, 16, 62, 128 and 255 at F = 55 and 255:

| Corner | Revision | HP common mode | Gm3 steered current |
|---|---|---|---|
| tt | 07df6ef (F = 55) | -17.2 to -42.2 | 1.40 to 1.62 |
| tt | af4db96 | -1.5 to -0.4 | 1.25 to 1.26 |
| ss_hot | 07df6ef (F = 55) | -11.5 to -29.9 | 1.76 to 1.95 |
| ss_hot | af4db96 | 0.0 to +3.5 | 1.62 to 1.65 |
| ss_cold | 07df6ef (F = 55) | -19.5 to -50.9 | 1.11 to 1.35 |
| ss_cold | af4db96 | -4.0 to 0.0 | 0.95 to 0.98 |
| ff_cold | 07df6ef (F = 55) | -25.6 to -61.6 | 1.19 to 1.46 |
| ff_cold | af4db96 | -4.0 to 0.0 | 0.97 to 1.01 |

Transistor figures per corner:

| Bench | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| resp, F = 6 | f0 (MHz), Q | 0.1128, 2.01 | 0.0809, 2.08 | 0.0889, 2.04 | 0.1442, 1.98 |
| resp, F = 55 | f0 (MHz), Q, resp_err_db | 1.034, 1.89, 0.47 | 0.743, 2.09, 0.73 | 0.815, 1.89, 0.58 | 1.301, 1.85, 0.91 |
| resp, F = 167 | f0 (MHz), Q, resp_err_db | 3.533, 1.27, 7.08 | 2.476, 1.58, 8.01 | 2.766, 1.28, 6.64 | 4.393, 1.28, 6.33 |
| resp, F = 255 | f0 (MHz), Q, resp_err_db | 6.181, 0.84, 12.77 | 4.181, 1.59, 13.71 | 4.811, 0.83, 12.66 | 7.651, 0.73, 11.32 |
| cmloop | cm_offset_mv | 27.1 | 28.8 | 31.0 | 28.6 |
| cmloop | pm_hp, pm_bp, pm_lp (deg) | 82.7, 86.0, 86.0 | 82.0, 87.1, 87.1 | 83.2, 86.9, 86.9 | 82.1, 84.7, 84.7 |
| cmloop | pm_bus_deg | **43.4** | **43.1** | 45.0 | **44.3** |
| kick, F = 167, Q = 62 | t_recover_us | 1.73 | 1.92 | 2.11 | 1.56 |
| kick, F = 255, Q = 62 | t_recover_us | 1.76 | 1.93 | 2.00 | 1.56 |
| wake, F = 55, 167, 255 | t_settle_us | 4.20, 3.77, 4.17 | 5.56, 3.82, 4.20 | 5.72, 4.32, 4.77 | 4.16, 3.66, 4.18 |
| codes | code_steps_down, min_step_lsb | 0, 0.94 | | | 0, 0.90 |
| sweep | steps_down, f0 span | 0, 20.26 kHz to 6.174 MHz | | | 0 over F = 1 to 237, see below |

Every kick above leaves a late swing under 0.001 mV. The resp figures at F = 167 and 255 are those of the schematic before this change too (07df6ef and the main branch read Q = 1.29 and a high-pass error of 6.7 dB at F = 167, tt), because the integrators' lead resistors are sized against the extracted transconductor. f0 at F = 55 is 1.034 MHz at tt, G_u is unchanged.

The tt sweep took 31 minutes, and the ff_cold sweep reached the 30-minute limit of `signoff sim` at F = 237. Over F = 1 to 237 it has no backward step, f0 from 27.14 kHz to 6.907 MHz. We ran F = 236 to 255 once more from a scratch copy of the same deck, with the loop cut to those codes. It gave one backward step, at F = 249 by 0.03 % (0.06 LSB), but it read f0 0.6 % lower than the bench run at F = 236 and 237, so its operating points did not settle to the same solution, and we do not count it as a figure. The warm start of the sweep takes its nodesets from the bench code, and with the bias that follows the code the steered sink, load switch and load cascode nodes now move with the code, which may be what slows the sweep. We did not check this.

The bus booster margin is lowest at F = 0 on the output bus of Gm4 and Gm5 (43.4 degrees at tt), where its cascode carries only the floor and one unit. The first cut read the same 43.4 degrees at tt. We halved the output-bus sink switches (xso*, W=4 and 2 um to 2 and 1 um) to take capacitance off the bus, in a scratch copy of af4db96. pm_bus rose from 43.4 to 43.9 degrees at tt, so we did not keep it. The row stays missed, and it is left to the booster compensation.

## Overload shunts and booster-output MIM resistors

With the bias that follows the code, no cascode of Gm3 to Gm5 cuts off in the kick. Gm1 still does, because it takes the 0.8 V kick at its own input, and Gm2 follows (lowest cascode currents during the kick at ff_cold, F = 255, Q = 40, without the shunts: 0.11 uA on Gm1's busp cascode and below 1 pA on its dumpb cascode, 0.004 uA on Gm2's dumpa cascode, at least 1.4 uA in Gm3 to Gm5).

We took the shunts out (af4db96 with the OVERLOAD SHUNTS block deleted, not committed) and ran the kick at ff_cold, F = 239 and 255, Q codes 40, 48, 62, 128 and 210 (`--at fcode=239,255 --at qcode=40,48,62,128,210 --at trec=16u`). Recovery was 1.49 to 1.56 us with the shunts and 1.48 to 1.56 us without, every late swing under 0.001 mV, and power fell from 1.097 to 1.064 mW at tt. The shunts carry under 1 nA at rest (ss_hot, F = 0). Without them the cmloop bench lost 3.3 to 3.5 degrees on the output-bus boosters of Gm4 and Gm5 at F = 0 (pm_bus 43.4 to 40.0 degrees at tt, 43.1 to 39.8 at ss_hot) and 6.7 degrees on Gm1's output-bus booster at tt (48.1 to 41.5). The likely cause is the capacitance that the sense gate and the pull-up drain of each shunt put on the booster output, which those loops now rely on. We did not try a capacitor in their place, because the booster compensation is not part of this change. The shunts therefore stay, and the power target is met with them.

The 200 kOhm resistors to the output-bus booster MIMs are kept unchanged. They put the zero into the output-bus booster loops that the margins above include, and we did not run the filter without them.

## Power

| Revision | Power at tt (mW) |
|---|---|
| 07df6ef, first cut | 1.154 |
| af4db96, this bias | 1.097 |
| af4db96 without the overload shunts (not kept) | 1.064 |

The half-unit NMOS reference saves 5 uA per copy, 0.045 mW in all. We did not break the rest of the difference down.

## On the extracted cell

The bias above was merged with the offset sizing of the fixed sinks, fixed loads, shares and boosters, and with
the 100 fF MIMs on the output-bus booster outputs (design note on the offset at the low codes), and the cell was
drawn again. Single `signoff sim signoff/khn_biquad.toml BENCH --corner C --samples 0` runs on the extracted
khn_ota at 7629aa7 (Q code 62):

| Bench | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| cmloop | pm_bus_deg | 52.7 | 52.4 | 55.3 | 52.5 |
| cmloop | pm_hp, pm_bp, pm_lp (deg) | 78.6, 72.8, 72.7 | 76.7, 73.8, 73.7 | 78.2, 76.6, 76.5 | 78.6, 70.9, 70.7 |
| cmloop | cm_offset_mv | 6.9 | 4.5 | 6.4 | 11.1 |
| codes | code_steps_down, min_step_lsb | 0, 0.94 | 0, 0.95 | 0, 0.93 | 0, 0.90 |
| kick, F = 167, 239, 255 | t_recover_us | 1.38, 1.28, 1.32 | 1.53, 1.48, 1.50 | 2.07, 1.53, 1.70 | 1.18, 1.05, 1.07 |
| wake, F = 55, 167, 255 | t_settle_us | 5.77, 4.44, 4.94 | 7.00, 4.41, 4.86 | 5.56, 5.38, 5.94 | 5.51, 4.69, 4.90 |
| power | p_mw | 1.106 | | | |

With the booster-output MIMs the output-bus boosters of Gm4 and Gm5 hold 52 degrees at F = 0, so bus_pm is met
with the overload shunts still in. Every kick leaves a late swing under 0.001 mV. At ff_cold and F = 255 the kick
at Q codes 40, 48, 128 and 210 recovers in 1.16, 1.11, 1.02 and 1.10 us (9c9839d). The smallest code step rose
from 0.53 to 0.90 LSB at ff_cold.

The sweep at 7629aa7 found no backward step at tt and ss_hot and one at ff_cold, F = 249, where f0 falls by
0.07 % (0.1 LSB) from F = 248. It was 27 codes at ff_cold before the revision. The steps that set bit 0 alone
above F = 230 (232 to 233, 240 to 241, 248 to 249, 252 to 253) read -0.07 to +0.13 % at ff_cold against a
nominal 0.4 %. We take the cause to be the delay of the ladder, which the least significant bit's current
crosses section by section, and which a shorter ladder unit would cut at the cost of matching. That was not
tried.
