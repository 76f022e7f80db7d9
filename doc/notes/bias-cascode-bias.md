# Bias block: self-cascode mirror without headroom

## Failure

The first mirror we tried for the IREF copies was a stacked pair with both gates on the IREF pin, the upper device two to eight times weaker than the lower one, so that no separate cascode bias was needed. Simulated at tt with 5 uA per stack (mirror device nfet_01v8 w=4 l=4), it did not work as a cascode mirror:

| Upper device (um) | Pin voltage | Lower device Vds | Copy within 1 % of IREF above |
|---|---|---|---|
| w=1 l=4 | 1.04 V | 41 mV | 0.65 V |
| w=1 l=8 | 1.22 V | 30 mV | 0.70 V |
| w=2 l=4 | 0.91 V | 58 mV | 0.55 V |

With shared gates the upper device sits higher on the body and needs more Vgs than the lower one, so the lower device is pushed into triode. The pin then rises to about 1 V, and the 10 MOhm in parallel with the reference takes 1 % of its current.

## Fix

IREF now flows through 19 um of res_high_po (about 20 kOhm) between the pin, which drives the cascode gates, and the mirror gate node. The 0.2 V drop sets the cascode gates above the mirror gates with no extra branch and no extra supply current. The cascodes are wide (w=8 l=1) so their Vgs stays close to the mirror's.

| Corner | Mirror device Vds | Pin voltage | Output resistance at 1 V | Output within 0.5 % above |
|---|---|---|---|---|
| tt | 0.20 V | 0.87 V | 71 MOhm | 0.30 V |
| ss_cold | 0.16 V | 0.87 V | 76 MOhm | 0.25 V |
| ss_hot | 0.31 V | 0.99 V | not run | not run |
| ff_cold | 0.14 V | 0.81 V | not run | not run |
