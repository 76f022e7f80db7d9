# Transconductor: leakage of the load switches

The PMOS loads of khn_ota follow the output bus's share of the signal. Each of the four load groups (8, 4, 2 and 1 units) feeds cp or cn through a PMOS switch in series, driven by bn7 to bn4. When a bit is low its switch is off, and the idle load device pulls the node between the two up to VDD. The off switch then sits at Vgs = 0 with about 0.6 V across it.

## Failure

At ff and 125 C the output common modes sat high. The cmloop bench read cm_offset 54.2 mV at ff_hot_low and 55.0 mV at ff_hot_hv, against the 50 mV limit, and the resp bench refused every run at those corners (HP +51 to +54 mV, BP and LP +43 to +55 mV at F = 55 and 167 and +27 mV at F = 255). ff_cold_low read 8 mV, and the sign-off corners at most 11 mV.

## Cause

The off switches were pfet_01v8_lvt, and at ff and 125 C they leaked 90 to 240 nA each. We read the operating point of the filter at ff_hot_hv, F = 55, Q = 63, on the schematic, which showed the same offsets within 5 mV (HP +49 mV, BP +47 mV).

| Cell and code | Off switches (W in um) | Leakage of each (nA) |
|---|---|---|
| Gm4, F = 55 | b7 (8), b6 (4) | 240, 168 |
| Gm4, F = 0 | b7, b6, b5, b4 (8, 4, 2, 1) | 249, 173, 121, 94 |
| Gm1, code 128 | b6, b5, b4 (4, 2, 1) | 163, 115, 90 |

The leakage adds to the load current of both outputs, so it is a common-mode error, and the CMFB must take it back:

- In Gm4 and Gm5 the one-node path lowered the share (xcsp, xcsn) to 1.25 uA, against the 1.62 uA that its tail gives at 125 C when the sense pair is balanced. That took 39 mV of imbalance at the sense pair.
- In Gm1 to Gm3 the sense devices that steer into the output buses fell to 0.60 uA, against 0.84 uA at balance.

The band-pass common mode followed the number of off groups: +66 mV at F = 0, +47 mV at F = 55 and +27 mV at F = 255, where no switch is off. The high-pass common mode stayed at +49 mV at every F, because Gm1 and Gm2 sit at code 128. The +27 mV left at F = 255 is not leakage. It comes from the tails against the folding sinks (0.31 uA into each ladder at ff_hot_hv) and from the loads against the sinks (Transconductor: bus bias that follows the code).

The off CMFB tails (xts in Gm1 to Gm3, xta and xtb in Gm4 and Gm5) also sit at Vgs = 0. They leak 8 and 13 nA and move the common mode by under 2 mV, so they were left as they are.

## Attempts

Schematic operating points and resp runs, one change at a time on the switches of both sides.

| Switches | Off leakage, ff_hot_hv | HP and BP common mode, ff_hot_hv, F = 55 | On drop of the b7 switch, ss_cold, F = 255 | BP common mode, ss_cold, F = 255 | Q at tt, F = 255 |
|---|---|---|---|---|---|
| pfet_01v8_lvt, L = 0.5, W = 8 (before) | 240 nA | +49, +47 mV | 9 mV | -5.4 mV | 0.773 |
| pfet_01v8, L = 0.5, W = 8 | under 1 pA | +10, +9 mV | 54 mV | -13.1 mV | |
| pfet_01v8, L = 0.5, W = 16 | | | 32 mV | -8.8 mV | 0.783 |
| pfet_01v8, L = 0.5, W = 32 | under 1 pA | +11, +9 mV | 18 mV | -6.6 mV | 0.806 |
| pfet_01v8_lvt, L = 0.5, W = 32 | | | | | 0.811 |
| 150 fF on cp and cn, lvt switches | | | | | 0.817 |
| pfet_01v8, L = 0.15, W = 9.6 | 100 nA | +23, +23 mV | | | 0.769 |
| pfet_01v8, L = 0.3, W = 19.2 | 12 pA | +11, +9 mV | | | 0.781 |

The schematic reads a much lower Q at F = 255 than the extracted cell, so only the changes in that column count. Note that the Q shift comes from capacitance on cp and cn, not from the threshold of the switch. A plain 150 fF capacitor gave the same shift as the wide switches.

The first fix (pfet_01v8, L = 0.5, W = 32 for the b7 group) was run on the extracted cell. It held the common mode at every corner, but raised Q at F = 255 from 2.72 to 2.89 at tt (f0 5.80 to 5.76 MHz). Swapping only its switch models back to lvt at the old width, with the new wiring kept, gave 2.78. About a third of the rise was therefore wiring, and two thirds the switches.

## Fix

The load switches are pfet_01v8 at L = 0.3 um and W = 19.2, 9.6, 4.8 and 2.4 um (2.4 um per unit) on both sides. The layout draws them in fingers of 4.8 um or less. The cell grows by 0.8 um in height, and DRC and LVS pass.

## Figures

Extracted khn_ota, `signoff sim crossings/khn_biquad.toml BENCH --corner C --samples 0 -j 2`, at Q code 63.

Common-mode offset from cmloop (largest of HP, BP and LP, mV):

| Corner | Before | Switches at L = 0.3 |
|---|---|---|
| ff_hot_hv | 55.0 | 9.9 |
| ff_hot_low | 54.2 | 12.2 |
| ss_hot | | 2.0 |
| ss_cold | | 6.9 |

The common-mode margins at these four corners read 72.8 to 78.3 degrees (HP), 67.4 to 76.6 degrees (BP and LP) and 50.6 to 55.3 degrees (bus boosters), with and without the output load.

Q from resp:

| Corner | Before, F = 55, 167, 255 | Switches at L = 0.3, F = 55, 167, 255 |
|---|---|---|
| tt | 2.11, 1.73, 2.72 | 2.11, 1.74, 2.79 |
| ss_hot | 2.38, 2.52, 10.5 | 2.38, 2.53, 10.8 |
| ff_cold | 2.05, 1.61, 1.58 | 2.06, 1.62, 1.62 |
| ff_hot_low | 3.14, 7.76, unstable | 3.15, 7.63, unstable |
| ff_hot_hv | 2.57, 3.68, unstable | 2.59, 3.74, unstable |
| ff_cold_low | 2.50, 2.66, 8.08 | 2.51, 2.69, 8.46 |

f0 at tt and F = 55 reads 1.005 MHz.

Other rows, before (figures of the last CI run) and with the switches at L = 0.3:

| Bench | Figure | Before | Switches at L = 0.3 |
|---|---|---|---|
| noise | vn at tt, ss_hot, ss_cold, ff_cold (uV rms) | 378, 439, 311, 382 | 378, 439, 311, 382 |
| power | tt (mW) | 1.106 | 1.106 |
| codes | smallest step at tt and ff_cold (LSB), steps down | 0.94, 0.90, 0 | 0.94, 0.90, 0 |
