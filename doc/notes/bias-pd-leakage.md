# Bias block: power-down leakage of the VCM switch

## Failure

The first netlist of khn_bias drew 1.23 uA from VDD with PD asserted at ff, 1.98 V and 125 C, against 1 uA for the block. An operating-point listing of drain currents showed two devices carrying nearly all of it:

| Device | Size (um) | Off current |
|---|---|---|
| VCM divider switch, pfet_01v8 | w=10 l=0.15 | 0.96 uA |
| power-down inverter PMOS, pfet_01v8 | w=1 l=0.15 | 0.22 uA |

Both are off PMOS devices with the full supply across them. At 0.15 um the subthreshold current at 125 C is large enough that a 10 um switch alone uses up the budget.

## Fix

Both PMOS devices were lengthened to 0.5 um. The switch was then widened to 16 um, because at w=4 l=0.5 its on-resistance (about 2.5 kOhm) pulled VCM 0.5 % low, 5 mV at 1.8 V. At w=16 l=0.5 VCM is 0.3596·VDD at tt.

| Corner | Block supply with PD asserted |
|---|---|
| ff, 1.98 V, 125 C, before | 1.23 uA |
| ff, 1.98 V, 125 C, after | 0.047 uA |

The remaining 47 nA was the off current of the lvt PMOS that fed VCN, flowing into the VCN clamp. VCN was later
removed from the block, because the transconductor has no cascode that uses it.
