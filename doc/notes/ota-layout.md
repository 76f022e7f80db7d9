# Transconductor layout

## Floorplan

The khn_ota layout is placed by layout/khn_ota.tcl from the kit's device generators, and `make all` writes build/layout/khn_ota.gds. Devices sit in rows centred on one vertical axis, and every cell right of the axis is mirrored, so the two halves of the signal path are mirror images. Above each row is a channel of m3 tracks, and a net that reaches more than one channel gets an m4 spine. Ports are m3 labels on their tracks.

Rows from the bottom up, for the transconductor with bus sinks that follow the code, switched loads and the one-node CMFB path:

| Row | Devices |
|---|---|
| 1 | boosters beside their MIMs, the output-bus MIM resistors and the 100 fF MIMs on the output-bus booster outputs |
| 2 | regulated cascodes, power-down clamps, overload sense devices, diodes, mirrors and shunts, NMOS of the bit inverters at the centre |
| 3 | bus sinks of 4, 2 and 1 units with their steering switches (the 1-unit sinks as two stacked devices), dump-bus fixed sinks at the centre |
| 4 to 8 | both khn_cdn ladders, interleaved, with a dummy unit at each row end |
| 9 | folding sinks, NMOS reference, output-bus fixed sinks (one finger each) beside it, 8-unit bus sinks at the row ends |
| 10 | source resistors, degeneration resistor, bus-sink resistors, fixed-sink resistors, resistors of the 8- and 4-unit loads |
| 11 | input pair, common centroid (xm1a xm2a xm2b xm1b) |
| 12 | PMOS tails, 8-unit loads, PMOS reference, the two PMOS quarters and cascode of the NMOS reference, fixed loads (one finger each) |
| 13 | 4-, 2- and 1-unit loads (the 1-unit loads as two stacked devices), the one-node path (xts xcmpd xcmm at the centre, then xcsn and xcsp, then xcmd and xcmr), 8-unit load switches at the row ends |
| 14 | CMFB pairs of both paths at the centre, booster loads, PMOS cascodes, 4-unit load switches at the row ends |
| 15 | PMOS of the bit inverters, power-down switches, overload sources, PMOS diodes and pull-ups, 2- and 1-unit load switches at the row ends |
| 16 | resistors of the fixed loads, of the 2- and 1-unit loads and of the one-node path |

The ladder chain starts at the centre of the top ladder row, where the inputs of both dividers are, and turns at each row end. The folding sinks are in the row just above, at the centre, and the input pair two rows higher, so the fold nodes stay short. They carry 71 and 69 fF of wiring (f1, f2), against 71 fF in the first cell. The input-pair row holds nothing else, so its channel keeps the six tracks over the pair.

The matched devices of the two sides sit at mirrored places: the steered sinks and their resistors, the switched loads and their resistors, and as the nearest pairs to the axis the fixed sinks (row 3), the fixed-sink resistors (row 1), xcsn and xcsp (row 13) and the one-node sense devices (row 14, xscp xscr1 left and xscr2 xscn right, so that the sense and reference halves share a centroid). A group with no partner (xrs, xpbd, xts with xcmpd and xcmm, xrts with xrcmp) sits at the centre of its row, so it shifts no pair. The one-node sense gates sit next to the bus-steering pairs, because both load the sense nets, and senp and senn carry 9 fF of wiring each (3 fF in the first cell, 15 fF with the one-node sense devices in the load row).

The steering switches are mirrored with their sinks, so every bit line b4 to b7 and bn4 to bn7 crosses the axis in row 3, and that channel needs 15 tracks. Interleaving the switches of the two sides by bit would save about two tracks, which we did not judge worth the lost symmetry of the bus wiring.

## Area

The cell as built measures 183.3 x 266.8 um, 0.0489 mm2 (printed by `make all` at 07cdabc), against the 0.028 mm2 planned after the revision, 75 % over. The three ladder units on the MSB leg of each divider sit in the top ladder row and made the cell 2.3 um taller. Every switched load and sink is drawn in fingers of its reference's width (10 um for the loads, 7.5 um for the sinks of bit 7), because signoff's ngspice picks the model bin by finger width: drawn in 5 um fingers, the loads of bits 6 and 5 ran 4 % strong (design note on f0 stepping down). The first drawn cell measured 133.3 x 187.9 um (25,044 um2). The plan's budget is missed, and the reasons follow.

The sizes that the offset at the low codes and the tracking of loads and sinks need came after the placement below was made (design notes on the offset at the low codes and on the bus bias that follows the code). The output-bus fixed sinks are 25.5 by 16 um, the fixed loads 21.5 by 10 um, the 1-unit sinks and loads are two devices in series so that every unit stays in one model bin, and every switched load keeps w = 0.69 um resistors whose length counts the head (up to 225 um). With one finger per 10 um of W the fixed sinks alone made row 3 248 um wide and the cell 0.0595 mm2. Drawn in one finger each, beside the folding sinks and the tails, with their resistors in the source-resistor row, they bring the cell to 0.0485 mm2, with rows 1, 10, 12 and 16 now 147 to 183 um wide and rows 9 and 12 taller (27 and 23 um). Narrower resistors on the matched sources (w = 0.35 um at a quarter of the area) would double their mismatch, which the hand budget at F = 6 can take (47.6 to about 48 nA), but the resistors are a small part of the excess. Reaching 0.028 mm2 needs a denser style than rows of guard-ringed devices with a channel above each. Neither was tried.

The figures below describe the placement of the first cut of the revised cell (bbf14a3), before those sizes.

With one finger per 10 um of W, the generated cells of the 83 added devices cover 6,077 um2, of which 3,576 um2 are resistors, and those of the 12 removed devices (keep-alive sinks, the old loads and their resistors) about 1,090 um2. The first cell placed about 8,480 um2 of device cells in 25,044 um2 (34 %), and this one places 13,327 um2 in 34,262 um2 (39 %). At 0.028 mm2 the rows would have to reach 48 %, which this row-and-channel style does not give, so the limit is not met. The largest single item is the five 1.25 uA sources at w = 0.69 um and l = 217.6 um (xrlfp, xrlfn, xrcsp, xrcsn, xrcmp), 1,800 um2 of cells. Drawn at w = 0.35 um and l = 110.4 um, as xrts and xrlp4 already are for the same current, the top resistor row of an earlier placement went from 150.6 to 90.2 um wide, but it stayed a row of its own. That is a change of the schematic, with its matching cost, and it was not made here.

Steps that reduced the area from the first placement of the revised cell (150.6 x 248.2 um, 0.0374 mm2):

| Step | Cell | Area |
|---|---|---|
| first placement, one finger per 10 um of W | 150.6 x 248.2 um | 0.0374 mm2 |
| one-node path moved from the input-pair row to the load row, spine slot chosen for the least m3 beyond the pins | 150.7 x 240.9 um | 0.0363 mm2 |
| loads and overload shunts in narrower fingers, so rows 2 and 13 are 6.8 um high | 150.7 x 234.8 um | 0.0354 mm2 |
| fixed-sink resistors into the booster row, load resistors rebalanced | 146.4 x 232.2 um | 0.0340 mm2 |
| one-node sense devices beside the bus-steering pairs | 148.0 x 231.5 um | 0.0343 mm2 |

The spine slot was formerly the free slot nearest the median of the net's pins. It is now the free slot that adds the least m3 beyond the pins in the channels that the net crosses, and of equal slots the one nearest the median. On the first placement this alone took 6 um off the height, mostly from the bit lines, whose spines had landed far from the inverters. The fold-node spines kept their places (f1 on the same slot as in the first cell, f2 0.9 um further from the axis).

## Sizes and devices

W, L and nets of every device are read from spice/khn_ota.spice, and the dividers' connections from the khn_cdn instances and the port list of spice/khn_cdn.spice, so a size change needs no edit of the script. The script keeps only what the schematic does not say:

- fingers, one per 10 um of W unless the table under DEVICES names the device
- resistor segments, none up to 14 um of L and otherwise an even number of at most 14 um each, so that both heads sit at the bottom of the cell (an odd count puts one head at the top and the cell grows by about 2 um)
- parts, for a device drawn as equal halves in a common centroid (xm1 as xm1a and xm1b, xm2 as xm2a and xm2b)
- the rows of the placement and the labelled inner nets (probes)

The ports and their order come from the schematic's subcircuit line, so cmfast and cmslow are labelled after pd like the other ports. A device added to the schematic must be placed in exactly one row, and the build stops with an error when a device is missing from the rows or placed twice. A removed device only has to be taken out of its row. A row that gains a PMOS gets the n-well gap over its whole length. Widths are divided as real numbers, because Tcl divides two integers to an integer (W = 15 in two fingers was drawn as 14 in the first build).

Two trials on bbf14a3, not committed, ran `make build/layout/khn_ota.spice`, whose extraction stops when the layout does not match the schematic. Four sizes changed in the schematic only (xssa7 W = 36, xbp W = 24, xcsp W = 6, xrlfp l = 200) built and matched at 148.0 x 232.5 um. The 28 overload devices taken out of the schematic and of the rows (and their fingers line) built and matched at 148.0 x 227.6 um (0.0337 mm2). DRC was not run on either.

The ladder unit and the ladder's nets stay in the script (DIVIDER UNIT), because the planted ladder_open and msb_switch faults patch them there. The cmfb_sense_swap fault now patches the schematic only, since the layout follows it.

## DRC and LVS

`signoff run signoff/khn_ota.toml -j 2` at bbf14a3 passes every check:

| Check | Result | Time |
|---|---|---|
| drc | no violation in the KLayout deck and in Magic's full rules | 9 s |
| lvs | 279 devices, 149 nets and 26 ports match | 4 s |
| pex | 3737 fF of wiring, capacitance only | 4 s |
| spec | code_steps 0 at tt, ss_hot and ff_cold (codes bench on Magic's netlist) | 392 s |
| faults | ladder_open caught by LVS, 151 nets in the layout against 149 in the schematic | 15 s |

The whole run took 6 min 48 s and 8 min 52 s of CPU, with other jobs on the machine. The first drawn cell read 187 devices, 24 ports and 2701 fF, and took 5 min 36 s.

The hazards that the script handles were checked by undoing each handling in turn on an earlier version of the layout:

| Handling undone | Result |
|---|---|
| 1.3 um between cells in rows with PMOS (1.0 um) | DRC nwell.2a, n-well spacing under 1.27 um |
| 1.6 um margin around the MIM rows (0.8 um) | DRC capm.2b_a in KLayout and capm.11 in Magic, m3 too close to the bottom plate and capm |
| metal and contacts painted on snaked resistor heads | LVS, 8 resistor ends missing on vdd and 1 on vss, so their nets float |
| a resistor head under the other end routed out sideways | LVS, 7 resistors shorted, because the lower head's wire lands on the upper head's pin |
| body contact at each guard ring's corner | LVS, bodies of 34 PMOS float in their own wells |

Magic also extracts a snaked resistor with a length that differs from its centre line. Since LVS does not compare resistor bodies, the segments are redrawn until the extracted length equals the schematic's, or the simulated value would be off. The segment is first rounded to the 0.01 um grid, because the generator draws a segment off that grid with a length that does not follow L (a 43.7 um resistor in four segments of 10.925 um came out 0.45 um short after the correction).

The configuration first listed khn_bias as a cell. A listed cell without a layout fails every row (code_steps: "khn_bias has no layout yet"), so the bias block is now included as plain SPICE for the testbench only.

## Simulated netlist

Magic's netlist of khn_ota without the overload shunts had 274 transistors (every finger is one) and 1870 wiring capacitors, and the comparison below was made on it. On it, the resp bench at tt took 100 s of CPU for its three codes, and the sweep bench at tt did 47 of its 255 codes in 6 min 38 s of CPU before we stopped it. The filter benches therefore simulate build/layout/khn_ota.spice, which `make all` writes from the output of `signoff extract` with layout/reduce_netlist.tcl:

- fingers with the same nets, model and L become one transistor with nf fingers and the summed W, ad, as, pd and ps
- the ten shorted ladder dummies are dropped
- a capacitor to vdd, vss or a code bit goes to vdd or vss, summed per net, since those nets do not move within one analysis
- a capacitor between two such nets is dropped (635 fF, mostly vdd to vss)
- a coupling under 0.5 fF between two other nets goes to vss at both ends

This leaves 132 transistors and 354 capacitors, and every other net keeps its total capacitance. With the overload shunts, 292 transistors become 160 and 2147 capacitors become 418, and in the revised cell 364 transistors become 210 and 3076 capacitors become 610 (`make all` at bbf14a3, where `tclsh tests/reduce_netlist.tcl` passes all 16 checks). The resp bench at tt (`signoff sim signoff/khn_biquad.toml resp --corner tt --samples 0`, lead resistors at l = 12 um) compares the forms:

| Netlist | f0 at F = 55 | Q at F = 55 | Error | Q at F = 6 | Q at F = 167 | CPU, three codes |
|---|---|---|---|---|---|---|
| Magic's | 0.97993 MHz | 2.2278 | 0.937 dB | 1.9444 | 3.2139 | 100 s |
| fingers merged | 0.97993 MHz | 2.2278 | 0.937 dB | 1.9444 | 3.2142 | 38 s |
| also couplings under 0.1 fF grounded | 0.97995 MHz | 2.2274 | 0.935 dB | 1.9443 | 3.2112 | 22 s |
| also couplings under 0.5 fF grounded (kept) | 0.97999 MHz | 2.2294 | 0.944 dB | 1.9462 | 3.2186 | 21 s |

The merged form matches Magic's netlist under `signoff sim`. Run by plain ngspice outside `signoff sim`, the same merged deck settled at a 6 mV lower output common mode and read Q 3.17 at F = 167, while Magic's own netlist gave the same result both ways. Figures of the merged netlist therefore come from `signoff sim` runs only.

The sweep bench can still pass 240 s of CPU. Run side by side at tt, with the lead resistors at 4.2 kOhm, the reduced netlist took 441 s and the schematic 360 s (305 s in a quieter run). Every code goes through dynamic gmin stepping, so most of the time is set by the bench and not by the netlist. The CPU times of the final sweeps are in the table below.

## Revised cell in the filter

The resp bench at tt with the Q = 2 code, on the extracted cell and on the schematic of bbf14a3 (`signoff sim signoff/khn_biquad.toml resp --corner tt --samples 0 --at fcode=6,55 -j 2`, and the same with `--schematic`):

| Netlist | f0 at F = 6 | Q at F = 6 | f0 at F = 55 | Q at F = 55 | Error at F = 55 | CPU, both codes |
|---|---|---|---|---|---|---|
| schematic | 0.1127 MHz | 2.01 | 1.0312 MHz | 1.86 | 0.57 dB | 18 s |
| extracted | 0.1093 MHz | 2.04 | 0.9963 MHz | 2.10 | 0.80 dB | 25 s |

The wiring lowers f0 by 3.0 % at F = 6 and 3.4 % at F = 55 and raises Q at F = 55 by 0.24, about as on the first cell (section below). Only these two codes at tt were run on the revised cell. The other corners, F = 167 and 255, the sweep and the kick bench were not.

## Extracted transconductor in the filter

With the layout key and the reduced netlist in the models configuration, every biquad bench runs on the extracted transconductor. Its wiring raises Q, most at high codes, and lowers f0 by 2 to 3 %. The resp bench at every corner (`signoff sim signoff/khn_biquad.toml resp --corner tt,ss_hot,ss_cold,ff_cold --samples 0`):

| Corner | Netlist, lead resistor | f0 at F = 55 | Q at F = 55 | Error | Q at F = 6 | Q at F = 167 |
|---|---|---|---|---|---|---|
| tt | schematic, 4.2 kOhm | 1.0107 MHz | 2.00 | 0.18 dB | 1.91 | 2.03 |
| tt | extracted, 4.2 kOhm | 0.9799 MHz | 2.23 | 0.94 dB | 1.94 | 3.21 |
| tt | extracted, 6.3 kOhm | 0.9909 MHz | 1.95 | 0.32 dB | 1.92 | 1.75 |
| ss_hot | schematic, 4.2 kOhm | 0.7212 MHz | 2.36 | 1.34 dB | 2.05 | 2.75 |
| ss_hot | extracted, 4.2 kOhm | 0.7012 MHz | 2.77 | 2.73 dB | 2.10 | 5.70 |
| ss_hot | extracted, 6.3 kOhm | 0.7068 MHz | 2.35 | 1.32 dB | 2.07 | 2.52 |
| ss_cold | schematic, 4.2 kOhm | 0.7914 MHz | 2.05 | 0.51 dB | 1.94 | 2.06 |
| ss_cold | extracted, 4.2 kOhm | 0.7704 MHz | 2.31 | 1.13 dB | 1.98 | 3.16 |
| ss_cold | extracted, 6.3 kOhm | 0.7783 MHz | 2.01 | 0.63 dB | 1.95 | 1.77 |
| ff_cold | schematic, 4.2 kOhm | 1.2907 MHz | 1.79 | 1.22 dB | 1.77 | 2.10 |
| ff_cold | extracted, 4.2 kOhm | 1.2503 MHz | 1.92 | 0.56 dB | 1.78 | 3.04 |
| ff_cold | extracted, 6.3 kOhm | 1.2663 MHz | 1.73 | 1.51 dB | 1.76 | 1.77 |

### Cause

To find the cause, the wiring capacitors of Magic's netlist were deleted by group in the resp deck at tt and F = 167 (lead resistors at 4.2 kOhm), run by ngspice directly. The unchanged deck reproduced the `signoff sim` figures exactly.

| Deleted | Q at F = 167 | f0 |
|---|---|---|
| none | 3.21 | 3.078 MHz |
| every wiring capacitor | 1.90 | 3.178 MHz |
| fold nodes f1 and f2 | 2.27 | 3.134 MHz |
| fold-node couplings to s1, s2, inp and inn only | 2.66 | 3.124 MHz |
| the other fold-node capacitors only | 2.67 | 3.084 MHz |
| ladder nodes | 2.86 | 3.060 MHz |
| divider buses | 2.94 | 3.065 MHz |

The fold node works into the ladder's input resistance, so its capacitance is a pole in every integrator, and the effect grows with the code because the other poles do too. Each fold node carries 71 fF of wiring. Of f1's, 23 fF couple to s1 and 9 fF to inp, almost all inside the fingered input pair, so the rest of the routing cannot remove it.

### Attempts

The first three attempts were made on an earlier schematic (boosters at W = 180 um, degeneration resistor at 47.4 um, Q code 61). Each was checked with DRC, LVS and the resp bench at tt:

| Netlist | Wiring | Fold node f1 | Ladder node (mean) | f0 | Q | Error | Q at F = 167 |
|---|---|---|---|---|---|---|---|
| schematic | | | | 1.002 MHz | 2.00 | 0.58 dB | 2.21 |
| extracted, layout at the start | 2720 fF | 103 fF | 15.1 fF | 0.960 MHz | 2.35 | 1.37 dB | 4.96 |
| extracted, attempt 1 | 2652 fF | 90 fF | 15.0 fF | 0.965 MHz | 2.33 | 1.33 dB | 4.60 |
| extracted, attempt 2 | 2609 fF | 81 fF | 11.4 fF | 0.967 MHz | 2.28 | 1.11 dB | 4.11 |
| extracted, attempt 3 | 2498 fF | 70 fF | 11.4 fF | 0.970 MHz | 2.26 | 1.03 dB | 3.80 |

1. The folding sinks moved from the second row to just above the ladder, and the ladder turned over, so its inputs face the sinks and the input pair. Over the input pair each fold node's track runs beside nets of the other half. Kept, a small gain.
2. The ladder chain turns at each row end instead of restarting at the left, the inputs of both dividers sit at the centre of the top ladder row, and the folding sinks at the centre of theirs. Kept. The cell also came out 5.3 um shorter.
3. Metal covers only the top 30 % of the contacts of every finger that is 3 um or wider, where the wiring leaves, and local interconnect carries the current below. This adds a few tens of ohms to each column, which the capacitance-only extraction does not show. Kept. At 10 % it cut only 3 fF more from the fold node.
4. The lead resistor in series with each integrating MIM went from l = 12 um (4.2 kOhm) to l = 18 um (6.3 kOhm), which moves its zero from 13 MHz to 8.7 MHz and offsets the added lag at every corner (the table above). Kept. With it, Q at the Q = 2 code lies within 1.6 to 2.4 at all four corners, f0 at the 1 MHz code reads 0.991 MHz at tt and the passband error 0.32 dB, so the degeneration resistor keeps its schematic value (l = 45 um). Other benches on the extracted netlist with this change:

| Bench | Corner | 4.2 kOhm | 6.3 kOhm |
|---|---|---|---|
| noise | ss_hot | 474 uV rms | 446 uV rms |
| noise | tt | | 368 uV rms |
| thd | ss_hot | -58.2 dBc | -58.2 dBc |
| cmloop, lowest margin (bus) | tt | | 55.9 degrees |

Q at the code for 3 MHz still reads 2.52 at ss_hot, against 2.4, and stays open (2.65 once the overload shunts were drawn, see below).

### Frequency sweep

The sweep bench on the extracted transconductor with 6.3 kOhm lead resistors (`signoff sim signoff/khn_biquad.toml sweep --corner CORNER --samples 0`, one core each, two runs at a time), against the schematic with 4.2 kOhm at tt:

| Corner | Netlist | Lowest f0 | Highest f0 | Backward steps | Codes | CPU |
|---|---|---|---|---|---|---|
| tt | schematic, 4.2 kOhm | 24.27 kHz | 5.259 MHz | 4 | 225 233 241 249 | 305 s |
| tt | extracted | 23.80 kHz | 5.886 MHz | 4 | 224 225 240 241 | 291 s |
| ss_hot | extracted | 15.69 kHz | 4.009 MHz | 0 | | 225 s |
| ss_cold | extracted | 18.31 kHz | 4.496 MHz | 5 | 209 225 233 241 249 | 256 s |
| ff_cold | extracted | 35.62 kHz | 7.665 MHz | 19 | 177 to 253 | 406 s |

The span holds at every corner. Every backward step lies above 3.3 MHz (code 209 at ss_cold), so the cause is the one in the note on f0 stepping down. Only the ss_hot run stayed within 240 s of CPU.

## Overload shunts

The 28 overload devices (seven on each of busp, busn, dumpa and dumpb) are placed in two rows, grouped by the bus they serve:

| Row | Left half, from the edge | Right half, from the edge |
|---|---|---|
| 2 | xshn xmn xdsn xtsn, then after the cascodes xtsda xdsda xmda xshda | xshp xmp xdsp xtsp, then after the cascodes xtsdb xdsdb xmdb xshdb |
| 15 | xlsn xpun xpmn xlsda xpuda xpmda | xlsp xpup xpmp xlsdb xpudb xpmdb |

The sense devices, diodes, mirrors and shunts sit in the cascode row, right above the boosters, so the sense gate is one channel from the booster output and the shunt drain shares its track with the cascode on the same bus. The output-bus groups take the row ends and the dump-bus groups the centre, next to their own cascodes. Each pair (p and n, da and db) is a mirror image about the axis. The PMOS went first into the booster-load row (13), which grew to 194 um and the cell to 0.0352 mm2. With only the sources there it was still 157 um wide. The top row is short, so the sources, PMOS diodes and pull-ups were placed there, next to the bit inverters, and no row became wider than the folding-sink row (133.4 um). The cell grew only in height, by the added channel tracks.

### Effect on the filter

The resp bench on the extracted transconductor, with 6.3 kOhm lead resistors, before and after the shunts were drawn (`signoff sim signoff/khn_biquad.toml resp --corner tt --samples 0`, and the same with `--corner ss_hot,ss_cold,ff_cold -j 2`):

| Corner | Shunts | f0 at F = 55 | Q at F = 55 | Error | Q at F = 6 | Q at F = 167 |
|---|---|---|---|---|---|---|
| tt | without | 0.9909 MHz | 1.95 | 0.32 dB | 1.92 | 1.75 |
| tt | with | 0.9872 MHz | 1.95 | 0.51 dB | 1.91 | 1.83 |
| ss_hot | without | 0.7068 MHz | 2.35 | 1.32 dB | 2.07 | 2.52 |
| ss_hot | with | 0.7043 MHz | 2.36 | 1.46 dB | 2.06 | 2.65 |
| ss_cold | without | 0.7783 MHz | 2.01 | 0.63 dB | 1.95 | 1.77 |
| ss_cold | with | 0.7755 MHz | 2.02 | 0.79 dB | 1.94 | 1.84 |
| ff_cold | without | 1.2663 MHz | 1.73 | 1.51 dB | 1.76 | 1.77 |
| ff_cold | with | 1.2622 MHz | 1.72 | 1.52 dB | 1.75 | 1.84 |

On the schematic the shunts moved f0 at F = 55 by 0.01 %, so the 0.3 to 0.4 % drop here comes from the drawn devices and their wiring. The booster outputs gained 7 to 18 fF of wiring and each bus the drain of its shunt. Q at F = 167 rises by 0.07 to 0.13, and at ss_hot it reads 2.65 against the 2.4 limit, where it was 2.52 before. The resp runs took 23 s of CPU at tt and 70 s for the other three corners.

The kick bench at F = 255 and the Q = 2 code (`signoff sim signoff/khn_biquad.toml kick --corner tt --at fcode=255 --at qcode=62 --samples 0`):

| Netlist | Recovery | Late swing | CPU, both runs of the command |
|---|---|---|---|
| extracted, without shunts | none in 16 us (none in 50 us with trec=50u) | 657 mV | 101 s |
| extracted, with shunts | 3.02 us | 0.0008 mV | 56 s |
| schematic, with shunts | 1.64 us | 0.0002 mV | 56 s |

The run without shunts used a copy of the configuration under build/ that points at the schematic and the reduced netlist of the layout before the shunts. The schematic run used a copy without the layout keys. On the extracted transconductor the shunts end the limit cycle at tt, but recovery takes almost twice as long as on the schematic.

At the other corners (the same command with `--corner ss_hot,ss_cold,ff_cold -j 2`, 446 s of CPU) the extracted transconductor with shunts recovers in 1.53 us at ss_hot and 2.44 us at ss_cold, but at ff_cold it still cycles, with 682 mV of late swing and no recovery in 16 us (578 mV at the end of the 50 us record). The schematic recovers there in 2.37 us (note on the overload limit cycle, Results). The kick_top and kick_late_swing rows therefore miss on the extracted netlist and are listed as open. The cause, traced later, is the wiring capacitance on the buses and booster outputs, which raises Q at F = 255 and ff_cold from 2.1 to 10.2. The note on the overload limit cycle gives the trace and the attempts to end the cycle.

## Output-bus MIM resistors

The MIMs of the output-bus boosters (xcbp, xcbn) are reached through res_high_po resistors of w = 0.35 um and l = 196 um (xrzp, xrzn), which end the limit cycle after an overload (note on the overload limit cycle). Each is bent into 14 segments and placed in the booster row between its booster and its MIM (row 1, left to right: xbn xrzn xcbn xcbda xbda, mirrored on the right). Ten segments of 147 um on all four boosters made the cell 133.3 x 189.3 um, and twelve made the booster row wider than the others (137.3 x 186.8 um), so the segments are kept short enough for the row height and few enough for its width. The booster outputs bo and gn now carry 16 and 24 fF of wiring to VSS, against 39 fF before, and the MIM side of each resistor 18 fF.

