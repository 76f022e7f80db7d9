# Transconductor: output noise over the limit

The differential low-pass noise at the 1 MHz, Q = 2 code (F = 55, Q = 70), integrated from 1 kHz to 10 MHz, must stay under 400 uV rms at every corner. The first cut of khn_ota read 482 uV at tt and 584 uV at ss_hot in the noise bench on the schematic. Almost all of it comes from devices of Gm4 and Gm5 that the code does not divide, so it is referred to the input by (256/55)², about 22. Each attempt below was run on the noise and resp benches at tt, and the kept ones also on cmloop, power, wake and thd at tt and on noise and resp at ss_hot and ff_cold. The output common mode (CM) was read from the noise bench's operating point. "OTA bench" is one khn_ota with khn_bias, outputs held at vcm.

## Starting point

The first cut gives 482 uV at tt. An earlier run, before the PMOS cascode gate of khn_bias was moved to 0.9 V below VDD, gave 465 uV. At ss_hot they give 584 uV, so the 125 C corner is about 1.2 to 1.3 times tt rather than the 1.14 that the 350 uV aim assumed.

| Group (tt, uV², all five OTAs) | Share |
|---|---|
| ladders (khn_cdn units, thermal) | 53,900 |
| keep-alive sinks and resistors | 41,100 |
| boosters | 30,600 |
| CMFB sense devices (about half flicker) | 25,900 |
| PMOS loads and resistors | 21,200 |
| folding sinks | 20,700 |
| booster loads | 15,700 |
| input pair, tails, Rs | 16,700 |
| total | 232,400 |

## Attempts

1. Ladder unit W=0.6 L=5.6 (same 3.4 um² area, twice the unit resistance). Noise rose to 524 uV, f0 fell to 0.784 MHz and Q rose to 2.70. Rejected.
2. Ladder unit W=0.42 L=4 (twice the resistance at the same unit RC, half the area). Noise 499 uV, f0 0.768 MHz, Q 2.42. The OTA bench showed why: the folding node has about 7 uS of shunt conductance (mostly the input device's r_out) and about 180 fF. Doubling the ladder input resistance cut the code-55 transconductance by 14.5 % and raised its lag at 1 MHz from 1.3° to 2.8°. The ladder was left as it was.
3. Boosters at 3 uA (W=180, loads W=12, MIM 12×12), CMFB tails halved to 2.5 uA, keep-alive sinks at five eighths of a unit (6.25 uA). Noise 395 uV. resp 0.986 MHz, Q 2.00, error 0.50 dB (HP gain at 10·f0 up by 0.5 dB). cmloop pm_hp 67.4°, pm_bus 59.9°. The CM was 27 mV high at ss_hot.
4. Attempt 3 with boosters at 6 uA (W=360, loads W=24, MIM 17×17). Noise 380 uV, but the HP gain at 10·f0 rose 1.25 dB and resp_err reached 1.25 dB. The booster gate capacitance on the bus makes the transconductance peak (+24 % near 16 MHz at code 128). Rejected.
5. Attempt 3 with the keep-alive drop doubled by its own resistor (W=42). Noise 377 uV, resp 0.984 MHz, Q 2.02, error 0.55 dB. Corners were not run. Attempt 14 shows that this kind of change upsets the CM.
6. Attempt 3 with the NMOS unit drop doubled (reference and every sink), and booster loads W=3 L=10 from a W=1 L=10 reference. Noise 357 uV. The CM was 14 mV high at tt and 40 mV high at ss_hot, where the keep-alive sinks were at the edge of saturation (Vds 0.17 V, Vdsat 0.145 V) and the load reference took 1.17 V of Vsg. Rejected.
7. Attempt 6 with the CMFB tails at 1.25 uA. Noise 339 uV, resp 0.993 MHz, Q 2.02, error 0.44 dB, pm_hp 77.5°, pm_bus 58.5°. The CM was 32 mV high at tt and 73 mV high at ss_hot, which the benches reject. Rejected.
8. Attempt 3 with the NMOS unit drop 1.5 times, booster loads W=6 L=5 from a W=2 L=5 reference, CMFB tails 1.25 uA, keep-alive W trimmed for the CM at tt. Noise 358 uV at tt and 463 uV at ss_hot. The HP node CM ranged from 18 mV low (ff_cold) to 39 mV high (ss_hot). Rejected, because the CM has to stay within 20 mV.
9. Attempt 8 with the CMFB tails at 2.5 uA. Noise 375 uV. The CM was 21 mV high at ss_hot.
10. Attempt 8 with boosters at 5 uA (W=300, MIM 20×20), plus PMOS loads with their own doubled drop (W=71). Noise 335 uV, but resp_err reached 1.31 dB (HP gain) and Q fell to 1.94. On the OTA bench, a 30×30 MIM, a 10×10 MIM and booster lengths of 0.25 and 0.3 um were tried. The MIMs only moved the peak. The short boosters raised the bus from 0.35 V to 0.37 to 0.39 V. Rejected.
11. Attempt 10 with boosters back at 3 uA. Noise 352 uV, resp 0.985 MHz, Q 2.02, error 0.44 dB. The HP CM was 70 mV low at ss_hot and 51 mV high at ff_cold, so the benches reject both corners. A load with its own drop does not track the reference unit. Rejected.
12. Attempt 9 with the PMOS unit drop 1.6 times, scaling the reference and every PMOS source together. Noise 372 uV at tt and 482 uV at ss_hot. With the keep-alive trimmed to centre the CM, the full set at tt read: noise 374 uV, resp 0.983 MHz, Q 2.05, error 0.43 dB, cmloop 67.3/90.3/90.3/59.2°, power 0.884 mW, wake 4.73 us, THD −75.9 dB. At ss_hot, however, f0 fell to 0.643 MHz and Q rose to 2.81, against 0.677 MHz and 2.55 before. The cause was the larger NMOS drop on the folding sinks (the next attempt, without it, reads 0.676 MHz, Q 2.58). Rejected.
13. Attempt 12 without the NMOS drop change. Noise 385 uV at tt and 478 uV at ss_hot. ss_hot resp 0.676 MHz, Q 2.58.
14. Attempt 13 with the keep-alive drop 1.5 times by its own resistor (W=28). Noise 377 uV, ss_hot resp 0.678 MHz, Q 2.57, but the CM was 37 to 42 mV high at ss_hot and 28 mV low at ff_cold. Rejected.
15. Final: attempt 13 with the keep-alive W set to 19.3 to centre the CM, and Rs shortened from l=48 to l=47.4 to bring f0 off the 0.98 MHz edge. This raised the code-55 transconductance by 0.6 % (10.31 to 10.37 uS on the OTA bench).
16. Boosters at W = 30 um (see the note on excess phase), Rs at l = 45, Q = 2 code at 62. Noise 373 uV at tt, 446 uV at ss_hot, 313 uV at ss_cold and 367 uV at ff_cold. Kept for Q and the booster margins, and it lowers noise because Q at ss_hot falls from 2.55 to 2.36.

## Status

Open at ss_hot. The noise row is missed at ss_hot (480 uV) and met at tt (387 uV) and ff_cold (383 uV); ss_cold was not run on these cells. The kept version is the one below.

With the extracted transconductor and the later changes (output-bus MIM resistors, common-mode detectors, 6.3 kOhm leads, the degeneration resistor at 43.7 um), the clean-clone CI run of 65b937b reads 435 uV at ss_hot, 358 uV at tt, 303 uV at ss_cold and 344 uV at ff_cold.

## Kept version

khn_cdn is unchanged. The khn_ota changes are:

- boosters at 3 uA (W=180 L=0.5) with 12×12 MIMs
- booster loads W=6 L=5, mirrored from a W=2 L=5 reference
- CMFB tails at 2.5 uA
- keep-alive sinks at 6.25 uA (W=19.3, res w=0.43)
- PMOS unit drop raised from 85 to 132 mV, with every PMOS resistor scaled with it
- Rs l=47.4

| Figure | Before | Final | Limit |
|---|---|---|---|
| vn_uv, tt | 482.3 | 386.8 | 400 (aim 350) |
| vn_uv, ss_hot | 584.2 | 479.7 | 400 |
| vn_uv, ff_cold | 507.0 | 382.7 | 400 |
| f0_mhz, tt | 0.981 | 0.990 | 0.98 to 1.02 |
| q, tt | 1.996 | 2.030 | 1.6 to 2.4 |
| resp_err_db, tt | 0.083 | 0.497 | 1.0 |
| f0_mhz / q / resp_err_db, ss_hot | 0.677 / 2.549 / 1.85 | 0.682 / 2.583 / 2.01 | |
| f0_mhz / q / resp_err_db, ff_cold | 1.234 / 1.774 / 1.36 | 1.248 / 1.769 / 1.31 | |
| pm_hp / pm_bp / pm_lp / pm_bus, deg | 67.8 / 90.4 / 90.4 / 64.7 | 67.5 / 90.3 / 90.3 / 59.2 | 45 |
| p_mw | 0.87 | 0.883 | 1.2 |
| t_settle_us | 2.8 | 4.76 | 8 |
| thd_db | −76 | −76.5 | −46 |
| output CM − vcm, mV (Gm5 out / HP) | | tt −1/0, ss_hot +11/+16, ff_cold −9/−10, ss_cold −9/−12 | 20 |

The noise is now 387 uV at tt and 383 uV at ff_cold, but 480 uV at ss_hot, so the 400 uV limit still fails at ss_hot. With the remaining groups at tt (ladders 41,400 uV², keep-alive 28,600, folding sinks 15,800, boosters 14,200, PMOS loads 14,100, CMFB 12,700, booster loads 5,900, of 149,500 in all), no change in this cell alone brings ss_hot under 400 uV, because of two limits:

- the ladder resistance is tied to the folding node's capacitance and r_out
- the sink degeneration is tied to the 0.29 V bus at ss_hot

The remaining options are lowering the folding node capacitance (the input device drain) so that the ladder unit resistance can rise, or a smaller CM error source so that the CMFB tail can drop to 1.25 uA (attempt 8 gave 358 uV at tt and 463 uV at ss_hot).

At ff_cold the HP gain at 10·f0 reads 1.16 dB, against 0.06 dB before, which is the booster bus loading of attempt 3. ss_cold and the sweep, pd and model benches were not run.
