# Transconductor layout

## Floorplan

The khn_ota layout is placed by layout/khn_ota.tcl from the kit's device generators, and `make all` writes build/layout/khn_ota.gds. Devices sit in rows centred on one vertical axis, and every cell right of the axis is mirrored, so the two halves of the signal path are mirror images. Above each row is a channel of m3 tracks, and a net that reaches more than one channel gets an m4 spine. Ports are m3 labels on their tracks.

Rows from the bottom up:

| Row | Devices |
|---|---|
| 1 | boosters beside their MIMs |
| 2 | regulated cascodes, power-down clamps |
| 3 | NMOS of the bit inverters |
| 4 to 8 | both khn_cdn ladders, interleaved, with a dummy unit at each row end |
| 9 | folding sinks, keep-alive sinks, NMOS reference |
| 10 | source resistors and degeneration resistor |
| 11 | input pair, common centroid (xm1a xm2a xm2b xm1b) |
| 12 | PMOS tails, loads and reference |
| 13 | CMFB pairs, booster loads, PMOS cascodes |
| 14 | PMOS of the bit inverters, power-down switches |

The ladder chain starts at the centre of the top ladder row, where the inputs of both dividers are, and turns at each row end. The folding sinks are in the row just above, at the centre, and the input pair two rows higher, so the fold nodes stay short.

The cell measures 133.6 x 179.7 um, which is 24,008 um2 against the 0.025 mm2 planned (signoff run of the khn_ota configuration, area figure from its LVS).

## Adding a device

Every device is one line of the table under DEVICE SIZES (name, model, W, L, fingers and nets in the schematic's order), and its name must appear in exactly one row of the placement. The build stops with an error when a device is missing from the rows or placed twice. A small device (such as an overload shunt beside a bus or booster) fits at the end of an existing row; a row that gains a PMOS gets the n-well gap over its whole length.

## DRC and LVS

The layout passed DRC (KLayout deck and Magic's full rules) and LVS before the changes below, and passes both after them. The hazards that the script handles were checked by undoing each handling in turn:

| Handling undone | Result |
|---|---|
| 1.3 um between cells in rows with PMOS (1.0 um) | DRC nwell.2a, n-well spacing under 1.27 um |
| 1.6 um margin around the MIM rows (0.8 um) | DRC capm.2b_a in KLayout and capm.11 in Magic, m3 too close to the bottom plate and capm |
| metal and contacts painted on snaked resistor heads | LVS, 8 resistor ends missing on vdd and 1 on vss, so their nets float |
| a resistor head under the other end routed out sideways | LVS, 7 resistors shorted, because the lower head's wire lands on the upper head's pin |
| body contact at each guard ring's corner | LVS, bodies of 34 PMOS float in their own wells |

Magic also extracts a snaked resistor with a length that differs from its centre line. Since LVS does not compare resistor bodies, the segments are redrawn until the extracted length equals the schematic's, or the simulated value would be off.

The configuration first listed khn_bias as a cell. A listed cell without a layout fails every row (code_steps: "khn_bias has no layout yet"), so the bias block is now included as plain SPICE for the testbench only.

The planted fault (ladder_open, the series unit of bit 6 opened in the ladder description) fails LVS with 99 nets in the layout against 97 in the schematic.

## Extracted transconductor in the filter

With the layout key for khn_ota in the models configuration, every biquad bench runs on the extracted transconductor (capacitance only). Its wiring raises Q and lowers f0. The resp bench at tt (F = 55, Q code 61, `signoff sim ... resp --corner tt --samples 0`) gave:

| Netlist | Wiring | Fold node f1 | Ladder node (mean) | f0 | Q | Error | Q at F = 167 |
|---|---|---|---|---|---|---|---|
| schematic | | | | 1.002 MHz | 2.00 | 0.58 dB | 2.21 |
| extracted, layout at the start | 2720 fF | 103 fF | 15.1 fF | 0.960 MHz | 2.35 | 1.37 dB | 4.96 |
| extracted, attempt 1 | 2652 fF | 90 fF | 15.0 fF | 0.965 MHz | 2.33 | 1.33 dB | 4.60 |
| extracted, attempt 2 | 2609 fF | 81 fF | 11.4 fF | 0.967 MHz | 2.28 | 1.11 dB | 4.11 |
| extracted, attempt 3 (kept) | 2498 fF | 70 fF | 11.4 fF | 0.970 MHz | 2.26 | 1.03 dB | 3.80 |

To find the cause, the wiring capacitors of the first extraction were deleted by group from the resp deck at tt. With none left, the result equals the schematic (1.002 MHz, Q 1.99), so the device geometry is not the cause. Deleting only the fold-node capacitors (f1, f2) gave Q 2.12 and 0.983 MHz, only the ladder nodes Q 2.24, only the buses Q 2.32 and only the source nodes Q 2.31. The fold node works into the ladder's input resistance, so its capacitance is a pole in every integrator. The drain-to-source coupling inside the input pair was the largest single part of it (about 30 fF), but deleting it alone moved Q by only 0.03.

Attempts, each checked with DRC, LVS and the resp bench at tt:

1. The folding sinks moved from the second row to just above the ladder, and the ladder turned over, so its inputs face the sinks and the input pair. Over the input pair each fold node's track runs beside nets of the other half. Kept, a small gain.
2. The ladder chain turns at each row end instead of restarting at the left, the inputs of both dividers sit at the centre of the top ladder row, and the folding sinks at the centre of theirs. Kept. The cell also came out 5.3 um shorter.
3. Metal covers only the top 30 % of the contacts of every finger that is 3 um or wider, where the wiring leaves; local interconnect carries the current below. This adds a few tens of ohms to each column, which the capacitance-only extraction does not show. Kept. 10 % cut only 3 fF more from the fold node.

After three attempts the rows pole_1mhz_typ (0.970 MHz against 0.98) and function_typ (1.03 dB against 1 dB) stay open at tt with the extracted transconductor, and q2_3mhz reads 3.80. A longer lead resistor in series with each integrating MIM compensates most of the added lag. In the resp deck of attempt 1 with l = 18 um instead of 12 um (about 6.3 kOhm), we saw f0 0.975 MHz, Q 2.02 and 0.18 dB at F = 55, and Q 2.11 at F = 167. That belongs to the filter schematic and was not applied; f0 would then also need the degeneration trim.

## Simulation time

The extracted khn_ota has 355 devices (every finger is a device) and about 1,850 wiring capacitors, against 157 devices in the schematic. The deck of one resp run at tt, run alone under ngspice, took 96 s of CPU on the extracted netlist of attempt 3 and 17 s on the schematic. The operating point, which falls back to gmin stepping in both, takes 83 s of the 96, so the fingers cost more than the capacitors. A netlist of our own with the parallel fingers merged (the extracted key of the configuration) would cut the devices back to the schematic's count.

The sweep bench at tt on attempt 1 took 11 min 42 s of CPU, and its post-processing failed at F = 223, where the low-pass phase falls by more than 180 degrees between two of its 15 points a decade, so the measurement reads no 90-degree crossing. A fall that steep means a very high Q at that code.
