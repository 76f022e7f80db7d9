# dribiquad datasheet

dribiquad is a fully differential Kerwin-Huelsman-Newcomb gm-C biquad for SKY130, with low-pass, band-pass
and high-pass outputs at once. Five identical digitally controlled transconductors, one floating res_high_po
summing resistor and four 3 pF MIM capacitors make up the filter. The pole frequency is set by the 8-bit word F
through the two integrating transconductors, and the pole Q by the 8-bit word Q through the damping
transconductor. The input and low-pass feedback transconductors are fixed at half scale.

Every figure below comes from the schematic netlists simulated in ngspice with the kit's models, junction areas
on every device and estimated wire loads. No layout has been extracted yet. The run that made each figure is
named with it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, common mode at VCM within 0.1 V |
| LPP, LPN | output | low-pass output, common mode at VCM, up to 0.1 pF per side |
| BPP, BPN | output | band-pass output, as above |
| HPP, HPN | output | high-pass output, as above |
| F[7:0] | input | pole-frequency word, static CMOS levels |
| Q[7:0] | input | pole-Q word, static CMOS levels |
| PD | input | power-down, active high |
| IREF | input | 10 uA at 27 C into the pin, proportional to absolute temperature; it may stay on in power-down |
| VCM | output | common-mode reference, 0.36·VDD, for the stage that drives INP and INN (gates only) |

## Operation

The pole frequency follows f0 = sqrt(G2·R/2)·(F/256)·G_u/(2π·C_n), where G_u is the full-scale
transconductance of one transconductor and C_n the whole integrating node (about 3.35 pF with its loads). The
pole Q follows Q = (128/N_Q)/sqrt(G2·R/2), less the rise from excess phase. The gains are 0 dB for the
low-pass and high-pass outputs and Q for the band-pass peak.

| Setting | Code | Note |
|---|---|---|
| f0 = 1 MHz | F = 55 | chosen at tt from the resp bench (0.98 MHz) |
| Q = 2 | Q = 70 | chosen at tt from the resp bench at F = 55 (1.996) |
| f0 = 110 kHz | F = 6 | nominal 18 kHz per step |
| f0 = 3 MHz | F = 167 | nominal 18 kHz per step |

The Q codes that keep the filter stable at F = 255 have not been characterized yet. Until they are, codes
above the 1 MHz code should be used with care, because Q rises with F (see Results).

Power-down shorts IREF to VSS, opens the VCM divider and clamps every bias gate. The outputs drift towards VDD
while the macro is off. The wake-up time below is measured from the release of PD with a DC input until every
output stays within 1 % of the settled low-pass output.

## Results

RESULTS_BY_CORNER

## Plots

Both plots are made by `make plots` from fresh tt runs of the resp and sweep benches on the schematic.

![Low-pass, band-pass and high-pass response at F = 55, Q = 70, tt](img/response_tt.png)

![Pole frequency over the F word at Q = 70, tt](img/f0_code_tt.png)
