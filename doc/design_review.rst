Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They were given only the
requirements and the plan, worked concrete cases through it at the worst corner, and reported the faults
that they could show. A second reading of the plan added three more cases (R-10 to R-12). The plan was
fixed as below, and no limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - ff_cold at the 1 MHz code. res_high_po at -16 %, the MIM at -11 % and a pair gm that rises 25 % at
       -40 C with a constant reference put f0 at 1.35 to 1.41 MHz, over the 1.323 MHz limit.
     - blocks pole_1mhz
     - IREF is PTAT, the input pair runs near gm/Id = 20 with gm·Rs near 3, so gm stays flat and part of
       the resistor spread cancels. The typical is set at 0.98 to 1.00 MHz.
     - pole_1mhz at every corner
   * - R-2
     - Every F code at tt. Divider buses at bare cascode sources (about 6 kOhm against a 20 kOhm ladder)
       give about 100 backward steps and an R_out near 2 MOhm.
     - blocks monotonic, model_fp
     - Regulated cascodes on both buses of each divider, every ladder element from one unit device.
     - sweep rows, the codes bench (code_steps, code_min_step), bus_pm
   * - R-3
     - ss_hot at the 1 MHz code. Keep-alive sinks and loads need at least 106 uS of undivided noise
       conductance per side, which gives 362 uV before flicker noise.
     - threatens noise
     - At most 80 uS of undivided conductance per side, keep-alive currents of 5 to 6 uA, large
       current-source devices.
     - noise at every corner, with its largest contributors listed in the log
   * - R-4
     - Every corner. Gm1 to Gm3 share the HP node, so one transconductor's common-mode loop with the
       other two closed never crosses 0 dB, while the combined loop crosses near 170 MHz with 20 to 40
       degrees.
     - blocks the common-mode rows as first written
     - Common-mode rows per node, the HP loop broken at all three sense paths at once, a small CMFB
       correction transconductance.
     - cmloop at every corner (cm_pm_hp, cm_pm_bp, cm_pm_lp)
   * - R-5
     - tt at 1 MHz and Q = 64. The HP pin load alone makes R_h·C_hp 4.6 ns, and with the transconductor
       poles Q reaches 2.2 to 2.35 at tt and 2.42 to 2.51 at ff_cold.
     - blocks function_typ, threatens q2
     - Outputs specified for 0.1 pF per side, a 2 kOhm res_high_po in series with each MIM for phase
       lead, the Q = 2 code chosen at tt.
     - resp rows q2, q2_mismatch, function_typ, function
   * - R-6
     - ff_cold at F = 255. The Q = 2 code reaches Q near 9.6 at F = 200 and oscillates at 255, while an AC
       bench still shows a clean peak.
     - no row saw it
     - Lead resistors as in R-5, and the datasheet lists the Q codes that stay stable.
     - a transient kick at F = 255 with the lowest listed Q code at ff_cold (not built yet, listed as open)
   * - R-7
     - pd at ff, 125 C. With IREF left open in power-down, the reference source drives the pin into a
       junction, so the power-down current reads 10 uA high or negative.
     - blocks pd_current
     - In power-down IREF is shorted to VSS. Benches feed IREF from its own source returned to VSS.
     - pd_current, wake
   * - R-8
     - IREF missing or PD inverted. Power reads 0.03 mW, wake settles at once and thd reads the
       feed-through as linear, so three rows pass on a dead macro.
     - hole in verification
     - Every bench checks its operating point at the time of measurement and prints nothing when it is
       wrong. wake also needs the settled low-pass output within 10 % of the input, thd the fundamental
       within 1 dB.
     - the measurement tests, and a run of power, wake and thd with IREF at zero that must print no figure
   * - R-9
     - ss_hot at F = 255. The integrating node is 3.3 to 3.35 pF with its loads, not 3 pF, so f0(255)
       lands at 2.98 to 3.09 MHz against 3.0 MHz.
     - threatens span_high
     - The node capacitance is budgeted whole, and G_u is sized for 4.6 MHz on it.
     - span_high at every corner
   * - R-10
     - Q is held only at the 1 MHz code. At F = 6 (110 kHz) the integrator gain G4·R_out falls to about
       11, the loss term raises the damping from 0.55 to 0.73, and Q reads 1.41. At 3 MHz the excess
       phase pushes Q the other way.
     - threatens q2 at the span ends
     - The R_out budget is set at the 110 kHz code. Project rows hold Q at the codes for 110 kHz and
       3 MHz.
     - q2_110k and q2_3mhz at every corner
   * - R-11
     - An unused HP pin has no load, so the HP node drops from 0.25 to 0.15 pF and the common-mode loop's
       crossover rises by 1.67. A loop with 50 degrees at 0.1 pF has about 40 unloaded.
     - threatens cm_pm_hp
     - The loops are measured with the output pins unloaded as well as loaded.
     - cm_pm_hp_unloaded, cm_pm_bp_unloaded, cm_pm_lp_unloaded at every corner
   * - R-12
     - A smallest nominal step of 0.2 LSB sits only 1.2 sigma above zero for 0.3 % ladder mismatch at the
       MSB transition, so about one part in eight steps backwards there.
     - threatens monotonic_mismatch
     - The smallest nominal step is budgeted at 3.5 sigma of its mismatch, about 0.6 LSB.
     - code_min_step, with code_steps and monotonic_mismatch

Status after the first transistor cut
-------------------------------------

The figures are from the sign-off run on the schematic netlists. What is still open is also on the open list.

- R-1: pole_1mhz is met at every corner, 0.683 MHz at ss_hot to 1.266 MHz at ff_cold. The PTAT reference
  holds gm, but gm·Rs came out near 1.9 rather than 3, and ss_hot has only 3 % of margin.
- R-2: the codes bench finds no backward DC step at any corner, but the smallest step is 0.53 LSB at ff_cold.
  In the filter the bus impedance rises with frequency, and the f0 sweep finds 4 backward codes at tt and 5 at
  ss_cold, all above 4 MHz. Open.
- R-3: noise is met at tt (383 uV), ss_cold and ff_cold, and missed at ss_hot (479 uV) after fifteen
  recorded attempts. Open.
- R-4: every common-mode loop is above 62 degrees loaded and 47 degrees unloaded.
- R-5 and R-10: with 4.2 kOhm lead resistors and the Q code at 61, Q is 1.90, 2.00 and 2.21 at the codes for
  110 kHz, 1 MHz and 3 MHz at tt. ss_hot reads 2.55 and 4.11 at the last two. Open.
- R-6: the kick bench and the list of stable Q codes are not built yet. Open.
- R-7: pd_current is 0.42 uA at ff, 125 C.
- R-8: the measurement tests cover the operating-point check, and a run of power, wake and thd with IREF at
  zero prints no figure.
- R-9: span_high is met at every corner, 3.56 MHz at ss_hot.
- R-11: covered by the unloaded rows, 47.1 degrees at worst (ss_hot).
- R-12: code_min_step is met at tt, ss_hot and ss_cold and missed at ff_cold. Open.

Review of the first transistor cut
----------------------------------

The first transistor cut was then run on cases that its rows did not cover: the code map from F = 6 to 255,
IREF at 0.8 and 1.2 times nominal, F = 0 and Q = 0, wake at high codes and over the Q word at ff_cold, an
0.8 V differential kick of 0.5 us on a 100 mV DC input, and the loops at F = 200 and 255. The plan was
revised and read once more against the specification. Both readings gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-13
     - tt, Q code 61. After the kick the filter stays in a limit cycle at F = 167 and 255 (LP 0.69 and
       1.18 Vpp 16 to 21 us later). Wake never settles at F = 200 to 255. Inside the cycle the buses of
       Gm2, Gm4 and Gm5 leave regulation and their output cascodes cut off every cycle.
     - blocks the span above 3 MHz at tt
     - The macro recovers from overload and wake at every F code with the Q = 2 code at every corner.
       The fix adds no noise or load in normal operation.
     - kick rows at F = 167 and 255 at every corner with a late-swing row, wake at F = 167 and 255,
       and the kick at F = 255 at ff_cold at both ends of the listed Q codes
   * - R-14
     - The whole sign-off run took 56 minutes, 86 % of it the sweep bench, because ngspice fell back to
       gmin stepping at each of the 256 codes.
     - threatens the run-time aim
     - Every bench run within 240 s of CPU at every corner, the whole check within 45 minutes in CI.
       The sweep starts each code from the last solution without a bus nodeset and skips the first
       plain Newton step.
     - the CI log of each landing
   * - R-15
     - tt, F = 55. A fold-node clamp sized for the overload current carries about 1 uA at rest and
       moves f0 out of its row.
     - blocks pole_1mhz, span_high and thd if adopted
     - No fold-node clamp.
     - the kick rows, with pole_1mhz and thd
   * - R-16
     - HP node. A full-range common-mode path on the load gates puts a pole at 14 to 18 MHz into a loop
       that crosses at 48 to 63 MHz.
     - blocks cm_pm_hp if adopted
     - The fast common-mode path stays on the bus side.
     - cm_pm_hp and its unloaded row, the kick rows
   * - R-17
     - ss_hot, F = 55. 4kT is 1.33 times higher at 125 C where devices are not PTAT-compensated, so a
       tt noise budget scaled by 1.25 underestimates ss_hot.
     - threatens noise
     - The noise budget is set at ss_hot itself, 370 uV. The MIM may grow to 3.5 pF.
     - noise at every corner
   * - R-18
     - ss_hot, F = 55. A spread of 0.68 times tt at ss_hot leaves no margin for a typical of 0.98 MHz.
     - threatens pole_1mhz
     - The 1 MHz code is centred near 1.007 MHz at tt.
     - pole_1mhz_typ and pole_1mhz
   * - R-19
     - every corner, F = 6. A healthy Q = 2 filter at 108 kHz needs about 27 us to reach 1 %, so an
       8 us recovery or wake row there fails any circuit, and one Q code tests one end of the Q range.
     - hole in verification
     - Recovery and wake are held to 8 us from the 1 MHz code up. F = 6 is measured for the datasheet.
       Each kick row also needs a quiet late window.
     - the kick and wake rows
   * - R-20
     - tt, F = 55. The lead resistor in series with each MIM puts a zero near 13 MHz into each
       integrator, so the LP stopband flattens near -30 dB from 5 to 15 MHz.
     - degrades selectivity, no row sees it
     - The datasheet gives the LP stopband at 5 and 10 f0 over F.
     - resp at F = 6, 55 and 167, in the datasheet
   * - R-21
     - every corner, F = 0 and 255. bus_pm probed only one output-bus booster at F = 55, while the
       ladder's capacitance moves to the dump bus at F = 0 and to the output bus at F = 255.
     - hole in verification
     - A loop-break port on each kind of booster, one of each measured at F = 0 and 255, bus_pm the worst.
     - cmloop at every corner

Change to the architecture
--------------------------

Common-mode detectors were put ahead of the CMFB sense pairs, because mismatch of the sense pairs inside
khn_ota otherwise acts as an output conductance of either sign and moved Q at the Q = 2 code from 1.81 to
2.50 over the mismatch samples (design note on Q over mismatch). The change was read against the
specification's rows for the common-mode loops, linearity, power, power-down, wake and noise, and those rows
were run on it with `signoff sim` on the extracted khn_ota.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Change and what it can break
     - Severity
     - Decision
     - Test or run
   * - R-22
     - Each sense pair of Gm1 to Gm3 takes the midpoint of the HP summing resistor, and each of Gm4 and Gm5
       takes a khn_cmdet (two native followers with joined sources, a 5 uA sink from khn_bias) on its own
       input node, against a third detector on VCM. The followers add a pole to every BP and LP common-mode
       loop, follow the larger input under a large differential swing, and draw 15 uA more.
     - threatens cm_pm_bp, cm_pm_lp, thd, power, wake
     - Built. The detectors are off in power-down with the rest of khn_bias. With the extracted khn_ota,
       cm_pm_hp, cm_pm_bp and cm_pm_lp read 75.3, 91.1 and 91.1 degrees at ff_cold, THD -56.8 dBc at ss_hot
       (-45.4 dBc over the mismatch samples at tt), power 0.943 mW at tt, and wake 6.48 us at ss_cold.
     - cmloop, thd, thd_mismatch, power, pd_current, wake and q2_mismatch at every corner

Status with the drawn transconductor
------------------------------------

The figures are from the clean-clone CI run of 65b937b, on the extracted khn_ota with its overload shunts,
output-bus MIM resistors and 6.3 kOhm lead resistors, and with the common-mode detectors of R-22, unless the
schematic or a single `signoff sim` run is named. What is still open is also on the open list.

- R-12: the codes bench reads a smallest DC step of 0.72, 0.81 and 0.74 LSB at tt, ss_hot and ss_cold and
  0.53 LSB at ff_cold. The cause is the bus impedance, about 120 Ohm against a 17.2 kOhm ladder unit at
  ff_cold. Three attempts on the boosters raised the step to 0.70 to 0.97 LSB but took bus_pm down to 36
  degrees or less, and none was kept. Open.

- R-13: each bus has a shunt to VSS gated by its booster output, which stays below 1 nA at rest. On the
  schematic every kick and wake row at F = 167 and 255 was met at every corner. On the extracted
  transconductor the kick and wake at ff_cold and F = 255 first ended in a limit cycle (682 mV late swing) at
  Q codes 40, 62 and 210, because the wiring capacitance of the buses and booster outputs raised Q at F = 255
  there from 2.1 to 10.2. A resistor of about 200 kOhm in series with each output-bus booster MIM ends the
  cycle. Every kick and wake row at F = 167 and 255 with the Q = 2 code is met at every corner (kick 1.7 to 4.4
  us, wake 4.2 to 5.9 us). At ff_cold and F = 255 the recovery at other Q codes ends a large-signal cycle at no
  fixed time. With the degeneration resistor at 45 um Q code 48 stayed in a limit cycle, and as built (43.7 um)
  Q code 40 takes 8.13 us and Q code 48 5.65 us. Three attempts (a high-pass common-mode clamp, booster output
  floors, resistors on the dump-bus booster MIMs) only moved the outcome. kick_q_range is open.
- R-14: the sweep solves its first operating point by gmin stepping and every code after it from nodesets of
  that point, leaving out the ladder nodes and code bits. In single `signoff sim` runs it took 228 s of CPU at
  tt, 231 s at ss_hot, 294 s at ff_cold and 410 s at ss_cold (622 s at tt before), against 240 s. In the CI
  run each sweep took 286 to 441 s of wall time with eight runs on eight cores, and the whole CI run 27
  minutes. With the bus bias that follows the code the clean-clone CI run of c4f99ce took 106 minutes, most of
  each sweep code going to ngspice's nodeset loads. Since 0984560 the benches solve with KLU, the warm start
  leaves out the nodes held by a source, and the CI run took 72 minutes, each sweep 630 to 889 s (design note
  on the sweep run time). Open.
- R-15 and R-16: no fold-node clamp and no load-gate common-mode path were added. pole_1mhz and thd moved
  by under 0.3 % and 0.1 dB with the shunts, and cm_pm_hp reads 80 to 82 degrees.
- R-17: noise reads 435 uV at ss_hot against 400, open after sixteen attempts.
- R-18: the degeneration resistor of khn_ota is 43.7 um instead of 45 um, and f0 at the 1 MHz code reads 1.006
  MHz at tt, 0.719 MHz at ss_hot and 1.281 MHz at ff_cold. Met.
- R-19: F = 6 is measured only. The kick there takes 13.9 to 20.7 us. Wake at F = 6 takes 39.8 and 25.7 us at
  ss_hot and ss_cold and gives no figure at tt and ff_cold. Before the MIM resistors and the detectors, that
  end state was traced to a dump-bus overload shunt left in a 7.5 MHz limit cycle while the outputs come back
  from VDD, and three wake holds were tried and not kept. Open.
- R-20: the LP stopband over F is left for the datasheet.
- R-21: cmloop breaks the output-bus and dump-bus boosters of Gm1, Gm4 and Gm5 at F = 0 and 255. bus_pm read
  35.1 degrees at ff_cold, from the Gm4 output bus at F = 255, where the lead resistors move the filter's
  resonance onto the loop's crossover. With the output-bus MIM resistors it reads 50.7 to 54.0 degrees over the
  four corners. Met.
- R-22: Q at the Q = 2 code reads 1.94 to 1.98 over the ten mismatch samples, and thd_mismatch -44.8 dBc at
  worst. Met.

Status with the model
---------------------

- R-2: the model takes the division ratio of every code from a DC sweep of the extracted khn_ota at each
  corner, and its pole frequency agrees with the transistor filter's within 0.91, 0.74, 1.79 and 3.37 % at
  tt, ss_hot, ss_cold and ff_cold over F = 6, 28, 55, 110, 167 and 255 (single `signoff sim` run of the model
  bench, four corners). model_fp is met. The backward f0 steps of the transistor filter stay open, and the
  model does not show them.
- R-6: the kick over the Q word at F = 255 and ff_cold is recorded for 134 Q codes on the extracted
  transconductor (`make record-kick-q`). Codes 48 to 116 and 128 to 244 recovered where they were run, but
  single codes in between cycle, so the datasheet lists the record and gives no Q range as safe there.
- R-20: the datasheet gives the high-pass level at 10·f0 and the low-pass level at 5 and 10·f0 for F = 6 to
  255 at tt, from the resp bench (`make plots`).

Revision after the drawn transconductor
---------------------------------------

The filter with five extracted copies of the first drawn khn_ota was run on cases outside its rows (mismatch at
the 110 kHz code, the kick over the Q word at ff_cold, a static trial of a bias that follows the code), and the
plan was revised. The transconductor now biases each bus in proportion to its share of the signal, the
integrators correct their common mode through one node, and the cell is drawn again. The figures below are from
single `signoff sim` runs on the extracted khn_ota at 7629aa7 (same circuit as 4622feb, whose Q = 2 code is 63),
unless a run is named, and the CI run of 0867e03 repeats them with Q code 63. The design notes on the bus bias that follows the code, on the offset at the low codes
and on the transconductor layout hold the trials.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-23
     - tt, F = 6, four mismatch samples. Two give no response, one with HP at +106 mV and LP at -109 mV at
       zero input. About 314 nA rms per transconductor is not divided by the code, 277 of it from the CMFB
       sense halves, and only the integrators' share counts.
     - blocks span_low and monotonic_mismatch on half the dies
     - Gm4 and Gm5 correct their common mode through one node (cmp), which sets a 1.25 uA share on both
       loads, so the sense mismatch moves the common mode only. Gm1 to Gm3 keep the bus-steering path. Both
       paths are in the cell, selected by the pins cmfast and cmslow, and the unused one is tied to VDD in
       khn_filter. The fixed sinks, fixed loads, shares and boosters are sized for the offset (47.6 nA rms at
       F = 6 by hand, 39.4 nA in a probe on the schematic).
     - q2_lowcode_mismatch and function_lowcode_mismatch, ten samples at F = 4 and 6
   * - R-24
     - ff_cold, F = 255. The kick leaves a limit cycle of 0.36 to 0.38 Vpp at Q codes 128, 220 and 240,
       because the output cascode carries 5 uA against up to 20 uA of divided swing. With floor(N/16) units
       on the output bus, every code whose low nibble is 13 to 15 stays 0.17 uA short.
     - blocks the top codes at the fast corner
     - The upper four bits steer 15 units of I_b/16 between the output and dump buses of each side, and one
       more unit and a 1.25 uA floor sit on every bus, so the output bus sinks floor(N/16)+1 units and the
       dump bus 16-floor(N/16). The loads follow the output bus in the same groups.
     - kick_top and kick_late_swing at F = 239 and 255, kick_q_range at Q codes 40, 48, 128 and 210
   * - R-25
     - ff_cold, schematic. f0 steps down at 32 odd codes above F = 161, because the output bus moves by
       α·i·Z and the dump bus by (1-α)·i·Z.
     - blocks monotonic
     - The same bias, which makes both buses of a divider move by about the same voltage.
     - monotonic, code_steps and code_min_step at every corner
   * - R-26
     - tt. The bias that follows the code adds about 21 uA per transconductor.
     - threatens power
     - The NMOS reference runs at half a unit from two PMOS quarters, vcp is about 0.1 V lower so the loads
       keep their Vds, and G_u is unchanged.
     - power
   * - R-27
     - tt, F = 1 to 3, ten samples, schematic. With every MOS of Gm4 and Gm5 out of the mismatch draw, 4 of
       10 still fail at F = 1. The poly resistors of the keep-alive sinks (0.43 by 7.6 um) move their
       6.25 uA by about 37 nA, and the boosters' Vgs mismatch drives about 36 nA through the ladder.
     - blocks monotonic_mismatch at F = 1 to 3
     - Every undivided source on the output bus, MOS and resistor, sized for its share at the current that it
       carries at the low codes, and the boosters at twice the gate area with a 100 fF MIM on each output-bus
       booster output for their margin. The offset at F = 1 is 34 nA by hand against about 15 nA.
     - monotonic_mismatch, and resp over ten samples at F = 1, 2 and 3 while designing
   * - R-28
     - ff, 125 C. F = 255 oscillates and Q at F = 55 spans 1.71 to 3.14.
     - blocks stability
     - Ladder unit W = 0.6 L = 2.8, lead of poly and nfet, Q code 64.
     - ring and resp, crossings
   * - R-29
     - tt, ss_hot, ss_cold: f0 falls 0.5 to 1.3 % at F = 128; strong 5 um load fingers, less lag on the MSB leg.
     - blocks monotonic
     - Reference finger widths, three ladder units on m7, lead L = 1.3.
     - sweep
   * - R-30
     - tt and ss_hot, outputs unloaded: f0 falls 0.18 and 0.32 % at F = 192; bit 6's leg lags less.
     - blocks monotonic
     - Open: units on m6 made F = 255 ring on at ss_fast_rc.
     - carry

Status of the revision:

- R-23: every one of ten mismatch samples responds at F = 4 and 6 with Q 2.005 to 2.034 and a gain error of at
  most 0.26 dB (4622feb, Q code 63), and at F = 55 with Q 2.08 to 2.12. q2_lowcode_mismatch and
  function_lowcode_mismatch are met. The undivided offset of Gm4 and Gm5 at F = 6 is 47.6 nA rms by hand and
  39.4 nA in a probe, listed by device in the design note on the offset at the low codes.
- R-24: every kick at F = 167, 239 and 255 with the Q = 2 code recovers in 1.05 to 2.07 us at every corner, with
  under 0.001 mV of late swing, and at ff_cold and F = 255 the Q codes 40, 48, 128 and 210 recover in 1.02 to
  1.16 us (9c9839d). kick_q_range is met. Wake at F = 55, 167 and 255 takes 4.4 to 7.0 us.
- R-25: the smallest DC step of one transconductor is 0.90 LSB at ff_cold and 0.93 to 0.95 LSB at the other
  corners, so code_min_step is met.
- R-26: power reads 1.106 mW at tt with the overload shunts kept (0.943 mW before the revision), within the
  plan's 1.15 mW.
- R-27: every sample responds at F = 1, 2 and 3 on the schematic (26e6446), but the integrators still sit up to
  127 mV apart at F = 1 and the offset there is 34 nA by hand against about 15 nA. The boosters lead the budget.
  Larger boosters cost the output-bus booster loop its margin (about 30 degrees at four times the area), and a
  dump-bus booster that follows the output bus was not built. monotonic_mismatch stays open.
- The change of the output branch moved Q at the 1 MHz code from 1.94 to 2.15 at tt and from 2.35 to 2.42 at
  ss_hot with Q code 62 (Q at F = 6 from 1.89 to 2.05), so the Q = 2 code is now 63, which reads 2.11, 2.38,
  2.08 and 2.05 at tt, ss_hot, ss_cold and ff_cold, and 1.73, 2.52, 1.63 and 1.61 at the 3 MHz code. A longer
  lead resistor (8.4 kOhm) brought the 1 MHz code to 2.09 at ss_hot but Q at the 3 MHz code to 1.05 at tt, and
  was not kept.
- The cell is drawn again from sizes and nets read out of its schematic, with the switched units of the two
  sides mirrored about the axis and the tie-off ports cmfast and cmslow labelled. DRC, LVS and the codes row
  pass and the planted ladder fault is caught (CI of 0867e03). It measures 0.0485 mm² against the 0.028 mm² of
  the plan (design note on the transconductor layout).
- In the clean-clone CI run of 0867e03 the rows named above are met as listed (the kicks and wakes, run there
  with Q code 63, within 0.01 us of the single runs with code 62), monotonic_mismatch reads 0 in every sample,
  and the open rows are monotonic (one step at ff_cold), q2_3mhz (ss_hot) and noise (ss_hot).
- The parked power-down state, the 3.5 pF integrating capacitors and the wake at F = 6 are the next revision
  and stay open. Wake at F = 6 now settles at every corner, in 23.0 to 40.2 us.
