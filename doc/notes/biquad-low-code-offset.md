# Biquad: mismatch offsets take over at the lowest codes

## Failure

Every mismatch sample of the sweep bench stops at F = 1. The low-pass phase of that code has not fallen by
90 degrees at the end of its sweep (145 kHz), so the bench gives no pole frequency and the monotonic row over
mismatch has no figure.

## Cause

On the schematic at tt, in the first fixed-seed sample of `signoff sim signoff/khn_biquad.toml sweep --corner tt
--samples 2`, the low-pass phase at F = 1 starts at −0.08 degrees at 7.2 kHz and reaches only −1.7 degrees
at 145 kHz. Without mismatch the same code runs from −9.5 to −161 degrees. The operating points of that
sample read these differential DC outputs:

| F | HP (mV) | BP (mV) | LP (mV) |
|---|---|---|---|
| 1 | −112 | −105 | +173 |
| 3 | −111 | −104 | +171 |
| 55 | −15 | −24 | +25 |

At DC each integrator holds its own input at −I_off/G(F), where I_off is the differential offset current at its
output and G(F) its transconductance. The code divides the input pair's current, but not the currents that are
added on the output bus, so I_off does not fall with F while G(F) does. At F = 1, G is about 0.37 uS and every
10 nA of offset current needs 27 mV at the integrator input. HP and BP stop near ±110 mV, where the integrators
leave their linear range, and the response no longer comes from the integrators.

### Offset current by device group

We switched the mismatch of one group of devices on at a time on a scratch copy of the netlist. The kit's MOS
and poly resistor models use `mult` only in their mismatch term, so `mult=1e8` on a device removes its mismatch
and leaves its operating point and every other device's draw unchanged. The probe is one khn_ota with khn_bias
at tt and F = 1, both inputs at 0.36 VDD, both outputs held at VCM by voltage sources with the sense inputs on
the outputs, and reads the differential output current from `op`. Figures are rms over seeds 1 to 20, about
1.3 s of CPU a seed.

| Group | Devices | rms offset current (nA) |
|---|---|---|
| CMFB sense pairs, references and tails | xsap, xsan, xsbp, xsbn, xsar1, xsar2, xsbr1, xsbr2, xta, xtb | 277 |
| Keep-alive sinks of the output buses | xkp, xkn with xrkp, xrkn | 67 |
| PMOS loads | xlp, xln with xrlp, xrln | 36 |
| Boosters with their loads and cascodes | xbp, xbn, xbda, xbdb, xlbp to xlbdb, xcp to xcdb | 36 |
| Input pair, tails, folding sinks, local bias | | 1.1 |
| Load cascodes | xclp, xcln | 1.0 |
| Ladder, dump keep-alive sinks, bit inverters, power-down switches, khn_bias | | 0.1 or less |
| Every device | | 314 |

The sense devices are 1.5 by 0.35 um (σVt about 15 mV) at 0.63 uA, and each of them steers into one bus only, so
a mismatch between the two halves of one sense device is a differential current. The booster share comes from
the offset between the output-bus and dump-bus voltages, which drives current through the ladder. It depends on
the code (88 nA rms at F = 55, 45 nA at F = 255).

In the filter at F = 55 the same switch confirms the order. Without the CMFB group's mismatch, HP goes from
−15.7 to −4.6 mV and BP from −28.9 to −8.6 mV in sample 1, and from −19.7 to −7.4 mV and +22.2 to +9.2 mV in
sample 2 (`op` of the resp deck, about 10 s a run). The earlier scratch check with sense pairs of 16 times the
area still failed at F = 1, because the other three groups alone keep the integrators saturated there.

### What F = 1 needs

With the mismatch of the four groups above scaled down together (`mult` = 16, 64, 256 and 1024, so σ/4 to
σ/32) on the resp deck at F = 1 (nominal 24.3 kHz, Q 1.79 without mismatch):

| Mismatch of the four groups | Sample 1 | Sample 2 |
|---|---|---|
| σ/4 | no crossing | no crossing |
| σ/8 | 45.3 kHz, Q 2.51 | 29.2 kHz, Q 4.83 |
| σ/16 | 25.3 kHz, Q 1.96 | 24.2 kHz, Q 2.98 |
| σ/32 | 24.5 kHz, Q 1.88 | 23.9 kHz, Q 2.25 |

At σ/8 the integrators are not saturated, but they work off their centre and the figures are wrong. So the
undivided offset current must come down to roughly 10 to 20 nA rms, 16 to 32 times below the present
314 nA. By size alone that is 256 to 1024 times the gate and resistor area of the four groups.

## Attempts

Each attempt changes khn_ota on a scratch copy and was run on the schematic at tt. The resp figures at F = 1
come from the resp deck of `signoff sim signoff/khn_biquad.toml resp --corner tt --at fcode=1 --at qcode=62
--samples 2` with the changed cells, about 10 s of CPU a run.

1. Sense and reference devices of the CMFB pairs at W = 6 um, L = 1.4 um (16 times the area, same W/L). The
   offset current of one transconductor falls from 314 to 129 nA rms (78 nA from the sense group). F = 1 still
   saturates in both samples (HP −111 and −115 mV). Without mismatch, F = 55 reads 1.001 MHz and Q 2.05,
   against 1.010 MHz and 2.00, because of the larger sense gates.
2. Sense and reference devices at W = 1.5 um, L = 5.6 um (16 times the area, W/L 16 times lower, so lower
   gm/Id). The offset current falls to 92.5 nA rms. The sense group is down to 28 nA and the rest now leads:
   keep-alive resistors 60.5 nA, load devices 38.2 nA, keep-alive devices 37.0 nA, boosters 31.3 nA, load
   resistors 14.7 nA and booster loads 11.7 nA. F = 1 still saturates in both samples, and F = 2 in sample 2. Of
   the codes tried (2, 4, 8, 16, 24), the lowest measured in both samples moves from F = 16 (where sample 2
   reads Q 4.49) to F = 4 (76.8 and 82.0 kHz against 76.6 kHz without mismatch). With `signoff sim
   signoff/khn_biquad.toml resp noise thd --corner tt --samples 0` (115 s CPU) f0 reads 0.992 MHz, Q 2.10 (2.53
   at F = 167), noise 367 uV and THD −76.2 dBc. At ss_cold, though, `signoff sim signoff/khn_biquad.toml cmloop
   --corner ss_cold --samples 0` (102 s CPU) reads a common-mode offset of 67.3 mV against 50 mV and withholds
   the loop margins, because the long sense devices need more Vsg than the tails leave.
3. Attempt 2 with both dump keep-alive sinks doubled (W = 38.6 um, resistor w = 0.86), which widens the input
   range of the integrators at low codes, where the dump bus carries nearly all the signal current. The offsets
   grow into the wider range instead (HP −182 and +98 mV at F = 1), and F = 1 fails in both samples. F = 2 is
   measured at 36.4 and 30.8 kHz against 38.3 kHz without mismatch, and F = 1 without mismatch moves from
   24.3 to 20.7 kHz.

None of the three was kept.

## Status

Open, and out of reach by device size. The output bus would have to carry no undivided DC current: the
output-branch bias drawn through the ladder, so that it scales with the code, and the CMFB acting on the load
gates, so that its sense mismatch stays common-mode. Even then the boosters' share (31 to 36 nA rms) is several
times too much, because an offset between the output-bus and dump-bus voltages drives ladder current at every
code. That is a change of the transconductor's architecture. F = 1 lies below the specified span (110 kHz is
near F = 6 at tt), but the monotonic row counts every code.
