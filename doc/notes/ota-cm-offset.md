# Transconductor: output common-mode offset

## Failure

Three offsets of the output common mode against VCM, at or over the 20 mV limit:

- −19 mV at tt, after the sense pairs were narrowed to W = 1.5 um.
- −20.7 mV at ss_cold (1.62 V, −40 C) with VCP = VDD − 0.80 V.
- +21.9 mV at ss_hot (1.62 V, 125 C).

## Cause

- The reference halves of the sense pairs drained to VSS while the sense halves drained to the 0.35 V buses. At L = 0.35 um the 0.35 V of extra drain voltage shifts the split between the halves, and the loop can only undo it with an offset at the sense gates.
- At ss_cold the PMOS load cascode (lvt) needs 0.62 V of Vsg, which left the load device 0.115 V of drain voltage with VCP = VDD − 0.80 V. Its current then depends on the drain voltage, and the steered current no longer balances the keep-alive sinks at the nominal split.
- At ss_hot the buses sit at 0.29 V (the booster Vgs), and the keep-alive sinks, with 87 mV across their degeneration, kept only 0.20 V of drain voltage against 0.17 V of Vdsat. Their current then fell short of the ratio.

## Fix

- The reference halves now drain to the dump buses, so every pair device sees the same drain voltage. The dump buses sink 7.5 uA like the output buses, and the four buses are identical.
- The transconductor needs VCP = VDD − 0.90 V from khn_bias. The load then keeps 0.19 V at ss_cold, and the output resistance stays above 5 MOhm up to 1.22 V at 1.62 V.
- The NMOS unit is now W = 30 um (was 20 um) at L = 4 um, with 42 mV of degeneration at tt instead of 57 mV. The keep-alive sinks keep 0.23 V against 0.14 V of Vdsat at ss_hot.

The offset is now +1.5 mV at tt, −9.9 mV at ss_cold, −5.1 mV at ff_cold and +12.9 mV at ss_hot.
