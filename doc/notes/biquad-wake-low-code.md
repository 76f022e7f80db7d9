# Biquad: wake-up at F = 6 ends in a limit cycle

## Failure

With the extracted transconductor, the wake bench at F = 6 and Q code 62 (`signoff sim signoff/khn_biquad.toml
wake --corner C --at fcode=6 --at qcode=62 --at tstop=60u --samples 0`) gives 39.3 us at ss_hot and 35.7 us at
ss_cold, but no figure at tt and ff_cold. At tt the bench stops on the LP common mode, 50 mV below VCM at the
end of the record. At ff_cold the LP output settles at −97 mV against +100 mV at the input. The schematic wakes
at both corners (25.0 us at tt, 17.4 us at ff_cold, same command with `--schematic`).

## Cause

Neither end state is a DC solution, and the bench reads both correctly. An operating point of the same deck with
PD held low gives LP at +99.7 mV at tt and ff_cold, with every common mode within 1 mV of VCM. The kick bench,
which starts from that point, recovers at F = 6 at every corner. Both end states are a limit cycle near 7.5 MHz:

| Corner | HP (mV) | BP (mV) | LP (mV) | Cycling block | Late swing |
|---|---|---|---|---|---|
| tt | +17 | −290 | +229 | dump-bus shunts of Gm3 and Gm5 | 99 mV on HP, 90 mV on the HP common mode |
| ff_cold | +184 | −14 | −97 | dump-bus shunt of Gm4 | 51 mV on BP |

The outputs are the differential values at the end of the 60 us record, from the wake deck rerun with the buses,
booster outputs and shunt diodes of every transconductor saved. In each case one integrator input is held far
outside its linear range (BP at tt, which feeds Gm3 and Gm5, and HP at ff_cold, which feeds Gm4). At F = 6
nearly the whole ladder current of that transconductor goes into its dump bus, up to 20 uA against the 5 uA that
the dump cascode carries, and the overload shunt takes the excess. Under this steady overload the shunt, its
sense device and the pull-up cycle instead of settling (Gm4 at ff_cold: booster output between −6 and 806 mV,
shunt diode between 0.47 and 0.69 V). The swinging dump bus drives current through the ladder into the output
bus. That current is as large as the 0.47 uA that code 6 passes at full input, so the saturated transconductor
delivers no net current and the integrator behind it never comes back. The filter stays trapped.

The wake-up leads into the trap. In power-down the outputs drift to VDD. After release the booster bias pbb
needs about 1 us to come down from VDD, and until then the output cascodes stay off. The BP and LP common modes
then slew down at the CMFB rate of about 0.4 V/us and reach VCM 3.5 us (tt) to 4.6 us (ss_cold) after release.
Meanwhile the input pairs fed by these outputs sit near VDD and starve, and their unbalanced currents charge
the integrators (HP at +0.15 V and BP at −0.28 V 4 us after release at tt). On the schematic the same
trajectory stays out of the trap, and whether it is reached depends on small details. Without the HSPICE
compatibility mode (ngbehavior=hsa) that the sign-off runs use, the same extracted deck at tt wakes normally.

A 100 mV input step from the settled state at F = 6 recovers at tt and ff_cold (HP peaks at 98 and 95 mV), so
normal operation at this code does not enter the trap. These step runs are a scratch copy of the wake deck with
PD low and the input stepped at 2 us.

## Attempts

Each attempt holds the filter at wake-up, so that it starts from zero with its common modes in place. The
figures are from `signoff sim signoff/khn_biquad.toml wake --corner C --at fcode=F --at qcode=62 --at tstop=T
--samples 0` on the extracted transconductor (T = 60u at F = 6 and 21u otherwise), the first on a scratch copy
of the deck. The hold release times come from the wake deck at F = 6 with the hold and its ramp saved, run to
10 us.

1. The three output pairs shorted by NMOS switches (W = 1 um, L = 0.15 um) from an ideal source that ends
   3 us after release. tt woke in 27.6 us. ff_cold still ended in the trap (LP −95 mV), because the NMOS
   switches barely conduct while the outputs are near VDD (LP −34 mV while shorted), and at release the BP
   common mode was still 0.37 V above VCM. Not kept.
2. Transmission gates (NMOS 1 / 0.15 um, PMOS 2 / 0.15 um), with the hold made in khn_bias. A PMOS precharges a
   MIM capacitor to VDD in power-down, a sink of eight mirror units in series (so it tracks IREF like the CMFB
   slew) discharges it after release, and two inverters give hold and its complement. A single narrow sink
   (W = 1 um) had ended the hold 60 % late at ss_cold. With a 30 by 30 um capacitor the hold ended 4.10, 3.20,
   5.23 and 4.88 us after release (tt, ss_hot, ss_cold, ff_cold), 1.13 to 1.15 times the time the BP and LP
   common modes need to come within 50 mV of VCM. F = 6 woke in 28.7, 40.8, 38.4 and 21.6 us, and F = 167 in
   6.50 us at tt and 6.45 us at ss_cold. Not kept, because the wake at the 1 MHz code read 7.09 us at tt and
   8.02 us at ss_hot, over its 8 us limit. The differential settling now starts only after the hold.
3. Attempt 2 with a PMOS clamp (pfet_01v8, 2 / 0.5 um, n-well tied to the output) from every output to VSS,
   gated by the hold, and a 20 by 20 um capacitor, which ends the hold after 2.17, 1.72, 2.80 and 2.55 us. The
   outputs now rest near 0.5 V in power-down, and while pbb comes up after release they are held below about
   1.25 V. Not kept, because the wake at F = 255 and tt, 4.45 us before, no longer settles: after the hold
   the filter enters a 4.5 MHz limit cycle with the BP common mode 129 mV below VCM. Its figures:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wake, F = 6 (us) | 26.9 | 39.7 | 35.6 | 19.3 |
| kick recovery, F = 6, `--at trec=50u` (us) | 18.9 | 20.9 | 20.5 | 18.4 |
| wake, F = 55 (us) | 5.17 | 6.56 | 6.77 | 4.59 |
| wake, F = 55, without the hold (us) | 4.85 | 5.91 | 6.08 | 5.37 |
| wake, F = 167 (us) | 3.85 | 3.69 | 4.82 | 4.33 |
| wake, F = 167, without the hold (us) | 4.61 | | 5.68 | |
| wake, F = 255 (us) | limit cycle | 3.76 | 4.74 | 14.3 |
| wake, F = 255, without the hold (us) | 4.45 | | | limit cycle |
| CPU, wake at F = 6 (s) | 69 | 53 | 56 | 67 |
| CPU, kick at F = 6 (s) | 55 | 45 | 50 | 56 |

With the same commands, attempt 3 kept power at tt at 0.917 mW, raised the power-down current at ff_cold and
125 C from 1.01 to 1.22 uA, left the code sweep of one transconductor at tt at no backward step and 0.72 LSB,
and read at tt a common-mode offset of 0.23 mV and an HP common-mode margin of 78.9 degrees (74.2 degrees with
the pins unloaded). CPU is the user time of one `signoff sim` run on one thread. The ff_cold entry at F = 255
without the hold is the one on the open list.

The limit cycle at F = 255 is the overload cycle of the notes on the overload limit cycle and on the
transconductor layout. Released from the hold, the filter sees the full 100 mV input as a step. A 100 mV step
from the settled state at F = 255 and tt (the scratch step deck) already swings for 5.5 us, with the LP
common mode up to 175 mV off VCM, before it settles to 1 mV. The hold turns the wake into such a step, which
the filter at this code only barely survives.

## Status

Open. The circuit is unchanged, and the wake bench now saves only the nodes it writes (176 s of CPU at tt and
F = 6, against 180 s). The trap itself is the dump-bus shunt cycling under a steady overload, which belongs to
khn_ota. A hold that releases the output pairs gradually, so that the filter follows its input instead of
stepping, is the next candidate on the wake side, and it must keep F = 255 and the 1 MHz wake inside their rows.
Nothing here was run with mismatch, and a sustained input overload at F = 6 was not run.
