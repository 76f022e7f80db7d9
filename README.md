# dribiquad

dribiquad is a SKY130 hard macro for the channel filter of a low-IF radio receiver. It is a fully
differential Kerwin-Huelsman-Newcomb gm-C biquad with low-pass, band-pass and high-pass outputs at once.
An 8-bit word F sets the pole frequency, a separate 8-bit word Q sets the pole Q, and PD powers the macro
down. The five transconductors are digitally controlled through MOS R-2R current dividers, so each gm is
linear in its code while the input pair keeps a fixed bias and its distortion does not change with the code.

```
            +------------------------ Gm2 (code 128) <----------------------+
            |  +--------------------- Gm3 (word Q)  <---------+             |
            v  v                                              |             |
 IN --> Gm1 --> HP --R(41k)-- HP --> Gm4 (word F) --> BP --C1-+--> Gm5 (word F) --> LP --C2-+
     (code 128)  |                                    |                               |
                HP out                              BP out                          LP out
 khn_bias: IREF -> IB1..IB5, VCP, VCM        every Gm: khn_ota (two khn_cdn), with its own CMFB
```

## Results

Figures from `signoff run signoff/khn_biquad.toml` and `signoff run signoff/khn_ota.toml` at 07cdabc, run
locally on 8 cores, and the model's row from the model bench at 4ccc986, which changed only the model. The
first run ended SIGNOFF FAIL with 35 of 40 items passed and both planted faults caught: model_fp read 9.28 % at
ss_hot, which the model of 4ccc986 brings to 4.63 % at worst, and the open list still held the monotonic row,
which that run met. The second ended SIGNOFF PASS. khn_ota is simulated from its extracted layout
(capacitance only), and the bias, the detectors and the filter's passives from their schematics. The worst
corner is over tt, ss_hot, ss_cold and ff_cold. The filter's rows took 45 minutes (2715 s) and its two fault
runs 5 minutes (316 s). The clean-clone CI run of 257f1f7, whose circuits and model are
those of this revision, exited 0 after 35 minutes (2085 s), within the 45 aimed at: signoff/khn_biquad.toml ended
SIGNOFF OPEN with 36 of 40 spec items passed and both planted faults caught, its four misses (monotonic_mismatch,
carry_192_unloaded, noise at 403.8 uV and q2_3mhz at 1.44, both at ss_hot) all on the open list, and
signoff/khn_ota.toml ended SIGNOFF PASS. There the filter's rows took 23 minutes (1369 s), its fault runs 4
minutes (244 s) and khn_ota's rows 4 minutes (224 s); the clean-clone run of 0984560 had taken 72 minutes.
The benches solve with KLU since 0984560 (the noise bench with Sparse 1.3); every row's worst figure agrees
with the CI run of c4f99ce to the fifth digit, and there the filter's rows had taken 77 minutes (design note on
the sweep run time).

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| f0 at the 1 MHz code (F = 55) | 0.98 to 1.02 MHz at tt, ±35 % | 1.001 MHz | 0.716 MHz (ss_hot) | met |
| Q at the Q = 2 code (Q = 64) | 1.6 to 2.4 | 1.96 | 2.07 (ff_cold), 2.37 at the crossings | met |
| Q over ten mismatch samples at tt | 1.6 to 2.4 | 1.92 to 1.97 | | met |
| Q over ten mismatch samples at F = 4 and 6 | 1.6 to 2.4 | 1.95 to 1.99 | | met |
| Q at the 3 MHz code (F = 167) | 1.6 to 2.4 | 1.65 | 1.44 (ss_hot) | missed at ss_hot |
| LP, HP and BP peak gain error | 1 dB at tt, 2 dB | 0.69 dB | 1.37 dB (ss_hot), 0.38 dB (F = 4 and 6, mismatch) | met |
| LP THD, 100 mVpp at 100 kHz | -40 dBc (stretch -46) | -70.2 dBc | -54.2 dBc (ss_hot), -50.7 dBc (mismatch) | met |
| LP output noise, 1 kHz to 10 MHz | 400 uV rms | 360 uV | 404 uV (ss_hot), 486 uV (ff, 1.62 V, 125 C) | missed at ss_hot. Noise is also over the limit at ff and tt, 125 C at both supplies and at ss, 1.62 V, 27 C with low passives |
| common-mode loop margin | 45 deg | 73.2 deg | 71.2 deg (LP, pins unloaded, ff_cold) | met |
| bus booster loop margin | 45 deg | 52.3 deg | 52.1 deg (ff_cold) | met |
| wake-up time (F = 55, 167, 255) | 8 us | 5.6 us | 7.0 us (F = 55, ss_cold) | met |
| overload recovery (F = 167, 239, 255, Q = 64) | 8 us | 1.5 us | 2.1 us (F = 255, ss_cold) | met |
| overload recovery at F = 255, Q codes 40, 48, 128 and 210, ff_cold | 8 us | | 1.81 us (Q code 40) | met |
| power | 1.2 mW at tt | 1.106 mW | | met |
| power-down current | 10 uA at ff, 125 C | | 0.88 uA | met |
| f0 span over F | 110 kHz to 3 MHz | 19.6 kHz to 6.09 MHz | 26.2 kHz (ff_cold) and 4.54 MHz (ss_cold) | met |
| backward f0 steps over F (band-pass peak), 0.1 pF per output pin | 0 | 0 | 0 at every corner | met |
| the same with the output pins unloaded (sweep with `--at cload=0` at 15f9009) | 0 | 1 (F = 192, -0.17 %) | 1 (F = 192, -0.31 %, ss_hot); also F = 192 at ss, 1.98 V, 125 C with 0.1 pF | missed |
| backward f0 steps over ten mismatch samples at tt | 0 | 1 (F = 192) in 7 samples | | missed |
| smallest DC step of one transconductor | 0.6 LSB | 0.94 LSB | 0.90 LSB (ff_cold) | met |
| model f0 against transistors, F = 6 to 255 | 5 % | 0.35 % | 4.63 % (ss_cold) | met (model bench at 4ccc986) |
| khn_ota area | 0.028 mm² in the plan | 0.0489 mm² | | over the plan |

The rows missed here, the sweep bench's run time and the parts not built yet are on the open list,
signoff/pending, with their best figures.

The transconductor biases its output and dump buses in proportion to their share of the signal, and the
integrators correct their common mode through one node (datasheet, design review and the design notes on the
bus bias that follows the code, on the offset at the low codes and on the Q = 2 code). The ladder unit is
W = 0.6, L = 2.8, and each integrating MIM is reached through a lead of poly and an nfet in triode that follows
the ladder, so Q at the 1 MHz code holds 1.83 to 2.24 at every crossing of the specified supply and
temperature ranges (1.75 and 2.37 at the two corners whose passives go against the transistors), and a 10 mV
step rings down at F = 138 to 255 at the three fast crossings (`make crossings` at 4ccc986, design note on the
crossings). The Q = 2 code is 64. Three ladder units on the MSB leg of each divider give that leg the lag
that the ladder gives the lower bits, so the pole frequency, read as the band-pass peak, rises across the
major carry F = 127 to 128. Bit 6's leg lags less than the lower bits' legs, so the pole frequency falls from
F = 191 to 192 with the output pins unloaded; lag units on that leg made F = 255 ring on at ss, 1.62 V, 27 C
with low passives (design note on f0 stepping down).

The model bench takes 68, 70, 51 and 185 s of CPU at tt, ss_hot, ss_cold and ff_cold in single `signoff sim`
runs of the transconductor before the bus bias that follows the code, against 240 s. In the CI run of 0984560
it took 152 to 676 s of wall time a corner with eight runs on eight cores; its CPU time was not taken.

`signoff run --release` was run once on each configuration, in the clone of the CI run of cba279c, before this
revision. signoff/khn_ota.toml ended SIGNOFF PASS. signoff/khn_biquad.toml ended SIGNOFF FAIL, with 31 of 37 spec
items passed and both faults caught, because a release admits no open row and none of the missed rows is yet
shown out of reach in the locked limits. It was not run on this revision.

The macro's pins, the design and the figures at every corner are in the datasheet, under doc/.

## Using the repository

| Command | What it does |
|---|---|
| `make all` | draws khn_ota into build/layout/, writes the reduced extraction that the filter benches simulate, and compiles the Verilog-A model with OpenVAF into build/model/ |
| `make sim` | the biquad at tt on the schematic: f0, Q, gains, noise, THD, power and wake-up time |
| `make check` | the project's own tests, then `signoff run` on every configuration in signoff/, then the open items |
| `make plots` | remakes the datasheet's PNG plots and the tables in doc/records/ from fresh transistor runs (needs Debian's gnuplot-nox). The sweep at four corners takes most of the time, 9 to 15 minutes a corner with other runs on the machine (534 s at tt and 735 s at ss_hot in single `signoff sim` runs at 0984560's benches, 630 to 889 s in its CI run) |
| `make figures` | remakes the same plots and tables from the runs already in build/plots/ |
| `make picture` | remakes the layout's PNG in doc/img/ (needs $PYTHON_EXE with the klayout module) |
| `make records` | runs the model bench at the four corners, then the long records from the model (f0 and Q over the F word, Q over the Q word, low-pass THD) into doc/records/ and their PNGs (needs gnuplot-nox) |
| `make lock` | copies the locked limits in after they change |
| `make record-kick-q` | scans the kick over the Q word at F = 255 and ff_cold on the extracted transconductor (36 minutes on 2 cores at 1c68c80) and rewrites doc/records/kick_q_ff_cold.txt |

`signoff` is the project's sign-off tool and must be installed (`signoff help`). Only its last line
`SIGNOFF PASS` means signed off. While rows are open it ends with SIGNOFF OPEN (everything that failed is on
the open list) or SIGNOFF FAIL. The project also needs ngspice, Magic, KLayout, netgen, the
sky130A PDK under $PDK_ROOT, OpenVAF, Tcl 8.6 (tclsh) and GNU make. `.ci/run` installs Tcl and make from Debian,
checks for the rest and runs `make check`.

The open items, every row, cell and fault not met or not built yet with its reason and best figure, are
listed in signoff/pending, which `make check` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the circuits: khn_cdn, khn_ota, khn_bias, khn_cmdet (leaf blocks), khn_filter and khn_biquad (top level) |
| layout/ | the Magic Tcl script that draws khn_ota, and the script that reduces its extracted netlist |
| benches/ | one ngspice deck per bench, the fixture that drives and loads the macro, and the model bench (Tcl) |
| meas/ | the Tcl measurements that turn each bench's data into figures, and the model's parameter fits |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | the measurement tests, the dead-reference test, the netlist reduction test and the planted faults |
| model/ | the Verilog-A model of the macro and the script that writes its table of division ratios |
| records/ | the Tcl scripts behind the long records, run outside CI (the model's sweeps and the kick over the Q word) |
| doc/ | datasheet, design review, design notes, plots and the long records |
