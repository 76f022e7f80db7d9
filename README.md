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

Figures from one `signoff run signoff/khn_biquad.toml` of this revision, simulated on the schematic netlists
(kit models, junction areas and estimated wire loads, no extracted layout). The worst corner is over tt,
ss_hot, ss_cold and ff_cold. The sweeps at ss_hot and ff_cold come from `signoff sim` of the sweep bench, as
the datasheet explains.

| Figure | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| f0 at the 1 MHz code (F = 55) | 0.98 to 1.02 MHz at tt, ±35 % | 1.002 MHz | 0.683 MHz (ss_hot) | met |
| Q at the Q = 2 code (Q = 61) | 1.6 to 2.4 | 2.00 | 2.55 (ss_hot) | missed at ss_hot |
| LP, HP and BP peak gain error | 1 dB at tt, 2 dB | 0.58 dB | 1.85 dB (ss_hot) | met |
| LP THD, 100 mVpp at 100 kHz | -40 dBc (stretch -46) | -77.6 dBc | -51.3 dBc (ss_hot) | met |
| LP output noise, 1 kHz to 10 MHz | 400 uV rms | 383 uV | 479 uV (ss_hot) | missed at ss_hot |
| common-mode loop margin | 45 deg | 65.3 deg | 47.1 deg (HP, pins unloaded, ss_hot) | met |
| bus booster loop margin | 45 deg | 59.1 deg | 57.2 deg (ff_cold) | met |
| wake-up time | 8 us | 4.8 us | 6.6 us (ss_hot) | met |
| power | 1.2 mW at tt | 0.874 mW | | met |
| power-down current | 10 uA at ff, 125 C | | 0.42 uA | met |
| f0 span over F | 110 kHz to 3 MHz | 24.7 kHz to 5.37 MHz | 15.6 kHz to 3.56 MHz (ss_hot) | met |
| backward f0 steps over F | 0 | 4 | 20 (ff_cold) | missed |
| model f0 against transistors | 5 % | | | not built |

The macro's pins, the design and the figures at every corner are in the datasheet, under doc/.

## Using the repository

| Command | What it does |
|---|---|
| `make all` | draws khn_ota into build/layout/ and writes the reduced extraction that the filter benches simulate |
| `make sim` | the biquad at tt on the schematic: f0, Q, gains, noise, THD, power and wake-up time |
| `make check` | the project's own tests, then `signoff run` on every configuration in signoff/, then the open items |
| `make plots` | remakes the datasheet's PNG plots from fresh tt runs (needs Debian's gnuplot-nox) |
| `make picture` | remakes the layout's PNG in doc/img/ (needs $PYTHON_EXE with the klayout module) |
| `make lock` | copies the locked limits in after they change |

`signoff` is the project's sign-off tool and must be installed (`signoff help`). Only its last line
`SIGNOFF PASS` means signed off. While rows are open it ends with SIGNOFF OPEN (everything that failed is on
the open list) or SIGNOFF FAIL. The project also needs ngspice, Magic, KLayout, netgen, the
sky130A PDK under $PDK_ROOT, Tcl 8.6 (tclsh) and GNU make. `.ci/run` installs Tcl and make from Debian,
checks for the rest and runs `make check`.

The open items, every row, cell and fault not met or not built yet with its reason and best figure, are
listed in signoff/pending, which `make check` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the circuits: khn_cdn, khn_ota, khn_bias, khn_cmdet (leaf blocks), khn_filter and khn_biquad (top level) |
| layout/ | the Magic Tcl script that draws khn_ota, and the script that reduces its extracted netlist |
| benches/ | one ngspice deck per bench and the fixture that drives and loads the macro |
| meas/ | the Tcl measurements that turn each bench's data into figures |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | the measurement tests, the dead-reference test, the netlist reduction test and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
