# Biquad: the frequency sweep ran for 20 to 40 minutes a corner

## Failure

The sweep bench solves one operating point and one short AC sweep for each of the 255 codes. In the sign-off
run of the first cut it took 1284 s of CPU at tt, 2160 s at ss_hot, 2530 s at ff_cold and 1345 to 1665 s for
each mismatch sample, 86 % of the whole run. Every code fell back to dynamic gmin stepping, except at ss_cold.

## Cause

ngspice starts every analysis from its junction guesses, not from the last solution, so each code's `ac`
solves its operating point from scratch. With the code word altered in place nothing else can be carried over.

- The plain Newton attempt fails because every ladder device sits at zero Vds, where the drain and source
  swap from one iteration to the next. With gmin and source stepping turned off at ff_cold, the
  non-convergence dump showed the ladder nodes of several transconductors at −31 kV to +3.9 kV.
- The bench's guess of 0.35 V on the divider buses made it worse. The buses sit at 0.29 V (ss_hot) to 0.43 V
  (ss_cold), and a guess that far off still failed, and then made each gmin-stepping solve slower.
- A full guess taken from the operating point of the same corner converges in about 10 iterations for every
  code, because the code changes no DC voltage outside the ladder switches. The margin is small, though.
  Moving the bias line of the current sources by 50 mV, or the buses from 0.386 V to 0.35 V, at ff_cold
  sent every code back to gmin stepping. A guess that holds at every corner, mismatch sample and extracted
  netlist cannot be written as fixed numbers, so none is used.

## Fix

The bench drops the guess and sets `noopiter`, which skips the plain Newton attempt and goes straight to gmin
stepping. Whole sweeps at ff_cold, run by ngspice on the deck that `signoff sim` wrote, with one thread and
six to seven other simulations on the machine:

| Deck | CPU (user + sys) |
|---|---|
| bus guess, as before | 537 s |
| no guess | 280 s |
| no guess, `noopiter` | 205 s |

The sweep at tt with the new deck gives the same figures as before (fp_min 24.69 kHz, fp_max 5.375 MHz, four
backward codes).

## Later attempts

Both were run by ngspice on the tt deck that `signoff sim` wrote for the sweep bench, on the schematic, with
one thread and five to seven other simulations on the machine.

- Options for the gmin stepping. On codes 120 to 135 the bench took 18.3 s of CPU as it stands, 19.4 s with
  `gminfactor=100`, 20.7 s with source stepping in place of gmin stepping and 20.7 s without `noopiter`.
  Nothing gained.
- A warm start. After the first operating point the deck wrote every node voltage (`wrnodev`), wrote its own
  expanded netlist (`listing r`), and loaded that netlist again with the voltages as nodesets and without
  `noopiter`. Codes 120 to 135 then needed gmin stepping at only 3 of 16 codes, but over the whole word at
  128 of 255, and the whole sweep took 213 s against 210 s for the bench as it stands. The nodesets hold near
  the first code only, since every code moves the ladder nodes and switch states, so the bench was not changed.

The sweep therefore stays near 210 s at tt on a quiet machine, and more when the machine is loaded. The
sign-off log gives no CPU time for a single bench run.

## Warm start without the ladder nodes

The warm start above failed because its nodesets held the ladder nodes and code bits of the first code. The
bench now writes the nodesets from its first operating point without the ladder's internal nodes (n0 to n6, m0
to m7, mt of each divider) and without the code bits, reads its own expanded netlist again with them, and solves
every code from there. The listing that ngspice writes has no temperature line, so the bench puts `.temp` back,
and the sweep measurement fails when the operating point after the reload differs from the first one by more
than 1 mV on any saved node (at ss_hot they agree to 0.2 nV).

Every code then converges from the nodesets in about nine Newton iterations, and gmin stepping runs once, for
the first operating point. Runs of `signoff sim signoff/khn_biquad.toml sweep --corner C --samples 0` on the
extracted khn_ota, with four to six other simulations on the machine (user CPU of the whole command):

| Corner | Before | Warm start | Figures with the warm start (f0 lowest, highest, backward codes) |
|---|---|---|---|
| tt | 622 s | 228 s | 23.72 kHz, 5.825 MHz, 5 |
| ss_hot | | 231 s | 15.64 kHz, 4.013 MHz, 0 |
| ss_cold | | 410 s | 18.25 kHz, 4.459 MHz, 4 |
| ff_cold | | 294 s | 35.49 kHz, 7.596 MHz, 20 |

The figures equal those of the bench without the warm start, run the same way at tt, and those of the
clean-clone sign-off run of cd73dd3 at all four corners. At ff_cold, codes 201 to 240 took 1.06 s each, of
which 0.92 s is the loading of 834 transistors for nine iterations (102 ms a load), so the code count and the
models set the time now, and ss_cold and ff_cold stay above 240 s.

Two options were tried on the same deck, run by ngspice directly without the init file that signoff gives it:

- KLU in place of the sparse solver cut the cold sweep of codes 120 to 135 from 56 s to 40 s. With the
  nodesets, ngspice warns that KLU cannot create the matrix entries they need, and the analysis aborts, so KLU
  is not used.
- `bypass=1` on codes 201 to 240 at ff_cold took 57,623 iterations and 285 s instead of 369 and 50 s, and moved
  the phase by up to 200 degrees, so it is not used either.

The same warm start, kept in one ngspice script that both decks source, now serves the cmloop bench, which
solves a fresh operating point for each of its 30 AC runs. At ff_cold its two runs (loaded and unloaded pins)
took 102 s of user CPU together against 345 s before, with every margin within 0.004 degrees of the run without
it (`signoff sim signoff/khn_biquad.toml cmloop --corner ff_cold --samples 0 -j 1`, extracted khn_ota).

In the clean-clone CI run of 270efaf, with the output-bus MIM resistors and the common-mode detectors, each of
the 14 sweep runs took 309 to 458 s of wall time with eight runs on eight cores, and the whole CI run took 31
minutes. The backward codes there were 10, 0, 10 and 26 at tt, ss_hot, ss_cold and ff_cold.

## Count of the nodes left out

The warm start picks the ladder nodes and the code bits out of its nodesets by name. A renamed node would stay
in the nodesets at its voltage for the first code, and the benches would still give the right figures, only
more slowly. The script now writes how many nodes of each group it left out, and the sweep and cmloop
measurements fail unless there are exactly 160 ladder nodes (16 in each of the ten dividers) and 66 code bits.
The code-bit pattern also takes the fold nodes f1 and f2 of every transconductor, 10 of the 66, as it did
before.

Both benches were run at tt before and after this change, on the extracted khn_ota with two simulations on the
machine (`signoff sim signoff/khn_biquad.toml sweep --corner tt --samples 0 -j 1`, and the same for cmloop).
The nodesets and every data file they wrote are the same byte for byte, and so are the figures (fp_min
23.698 kHz, fp_max 5.3132 MHz, 10 backward codes, bus_pm 51.12 degrees). User CPU was 256 s for the sweep
against 267 s before, and 94 s for both cmloop runs against 103 s.

In the clean-clone CI run of 65b937b, with f0 centred at tt and the counts above, each of the 14 sweep runs took
286 to 441 s of wall time with eight runs on eight cores, and the whole CI run took 27 minutes.

## Switched loads and resistor nodes

With the bias that follows the code, the loads of each transconductor are switched in groups by the upper bits.
An off group's drain and source float to VDD, an on group's sit about 0.35 V and 0.13 V lower, so those nodes
move with the code like the ladder's. Held at the first operating point's voltage, they sent the sweep to 31
minutes at tt on the schematic. Left out, the tt sweep took 10 minutes on the schematic (`signoff sim ... sweep
--corner tt --schematic`, 73ecfb4), with every code after the first solved by Newton.

On the extracted cell (7629aa7, four corners at once with up to eight other simulations on the machine) the
sweeps took 826 s at tt, 860 s at ff_cold and 1410 s at ss_hot, and ss_cold reached the 30-minute limit. At
ss_hot 108 of the 255 codes fell back to gmin stepping, most of them above F = 96. Comparing the operating
points at F = 55 and 150 showed the inner node of each switched load's resistor (the node between the head and
the body of the kit's res_high_po) 0.2 V apart, held by its nodeset while the load's own nodes were free. The
warm start now also leaves out the inner node of every poly resistor, which needs no guess because a resistor
is linear. On codes 140 to 159 at ss_hot this cut the gmin fallbacks from 16 to none and the iterations from
8559 to 250 (ngspice on the bench's deck with the loop cut to those codes, `rusage all`).

The script counts both new groups too: 90 nodes of the switched loads (the drain, source and stack node of each
group in five copies) and 228 resistor nodes, and the sweep and cmloop measurements fail on any other count.
The sweep bench's run limit is 60 minutes.

## Nodeset loads, and KLU with the held nodes left out

In the clean-clone CI run of c4f99ce, with the bus bias that follows the code, 1140 transistors and 447
nodesets, each of the 14 sweep runs took 1661 to 2439 s of wall time with eight runs on eight cores, and the
whole CI run took 106 minutes. ngspice's own `rusage all` on the tt deck cut to four codes (codes 100 to 103,
run alone) gave 36 Newton iterations for the four codes and 10.7 s of matrix load, 0.30 s a load, while a
deck of 1000 of the kit's nfets loads in 6 ms. `perf` put most of the time in the sparse package's walk down a
matrix column. While nodesets hold (the first iterations of each operating point), ngspice's load clears
the row of every nodeset node by looking up that row's entry in the column of every node of the circuit,
internal nodes included: 447 rows by about 6700 columns at each of those iterations. Eight such runs at once
also slow each other, since the walk misses the cache at nearly every step.

Tried on the same four codes (ngspice on the deck that `signoff sim` wrote, one thread; the time is that of
the whole deck, about 20 s of it parsing, with the other trial runs that were on the machine at once):

| Deck | Nodesets | Iterations | Time | Runs at once |
|---|---|---|---|---|
| as it stood | 447 | 44 | 40 s; 55 s | 1; 4 |
| no nodesets in the transconductors | 107 | 2012 | 82 s | 3 |
| no transconductor, bias or source-held nodesets | 47 | 381 | 53 s | 3 |
| no nodesets | 0 | 4271 | 75 s | 3 |
| ladder, load and resistor nodes held too | 835 | 52 | 79 s | 4 |
| each transistor's `ic=` set to its voltages at the first operating point, no nodesets | 0 | 3687 | 77 s | 2 |
| the same `ic=` with the 447 nodesets | 447 | 52 | 45 s | 2 |
| KLU, without the nodes held to ground by a voltage source | 424 | 44 | 25 s | 1 |

The `ic=` values let the reloaded operating point converge in 3 iterations, but every code changes the gates
of the ladder switches, so a code started from them needed gmin stepping. KLU had been dropped before because
it aborts on nodesets. It aborts only on nodes with no diagonal entry in the matrix, the nodes held to ground
by a voltage source: the supply, the inputs, the code sources and the tail probes, which need no guess. The
warm start now leaves them out, and the bench fixture selects KLU. With KLU the four codes took 8.1 s of
analysis against 23.0 s, with 0.14 s a load, and the band-pass magnitude agreed to 1e-9 dB.

The noise bench keeps Sparse 1.3, because ngspice has no noise analysis with KLU.

In the clean-clone CI run of 0984560 the 14 sweep runs took 630 to 889 s each, eight at a time, against 1252
to 2439 s at c4f99ce, and the whole CI run 72 minutes against 106. Of the filter's 39 rows, 35 printed the
same worst figure as at c4f99ce, and bus_pm, pd_current, wake_top and kick_q_range_late_swing differed in the
sixth digit (52.0843 against 52.0845 degrees for bus_pm, for one).

Also tried and not kept: the codes bench with the code word as one swept source and each bit a behavioural
source that reads it (`dc vdiff -0.01 0.01 0.02 vcode 0 255 1`), so that each code would start from the last
one's solution. The currents agreed to 5e-8, but nearly every code fell back from Newton to gmin stepping, and
the run at ff_cold (khn_ota's configuration) took 555 s against 490 s for the bench as it is, each with other
runs on the machine.
