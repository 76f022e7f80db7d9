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

RESULTS_TABLE

The macro's pins, the design and the figures at every corner are in the datasheet (doc/datasheet.md).

## Using the repository

| Command | What it does |
|---|---|
| `make sim` | the biquad at tt on the schematic: f0, Q, gains, noise, THD, power and wake-up time |
| `make check` | the project's own tests, then `signoff run` on every configuration in signoff/, then the open items |
| `make plots` | remakes the datasheet's PNG plots from fresh tt runs (needs Debian's gnuplot-nox) |
| `make lock` | copies the locked limits in after they change |

`signoff` is the project's sign-off tool and must be installed (`signoff help`). Only its last line
`SIGNOFF PASS` means signed off. While rows are open it ends with SIGNOFF OPEN (everything that failed is on
the open list) or SIGNOFF FAIL. The project also needs ngspice, Tcl 8.6 (tclsh) and GNU make. `.ci/run`
installs Tcl and make from Debian and runs `make check`.

The open items, every row, cell and fault not met or not built yet with its reason and best figure, are
listed in signoff/pending, which `make check` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the circuits: khn_cdn, khn_ota, khn_bias (leaf blocks), khn_filter and khn_biquad (top level) |
| benches/ | one ngspice deck per bench and the fixture that drives and loads the macro |
| meas/ | the Tcl measurements that turn each bench's data into figures |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | the measurement tests, the dead-reference test and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
