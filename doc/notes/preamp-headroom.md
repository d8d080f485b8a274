# Preamplifier headroom and gain

## 1 Failure

With vcm taken from a replica of the pfet load, the input and output common modes of every stage were the same node voltage. A gain near 10 needs the load at a source-gate voltage that at ss_cold and 1.7 V left the tails no drain voltage, so the first cut ran its stages at a gain of 3 to 6.5, and the chain gain to the latch input was 34 to 82. A 90 % bleed with a load in weak inversion gave a gain of 11 at tt but put the tails 0.03 to 0.06 V from triode at ss_cold, where the load current fell by half.

## 2 Cause

The budget at ss_cold and 1.7 V was vdd less the load's source-gate voltage, the pair's gate-source voltage and the tail's VDsat, because the reset level tied the pair's gate to the load's output. The pair's own VDS was never the limit.

## 3 Fix

With vcm from the nfet replica (see the note on the vcm range) the stage input sits where the tail needs it and the output is free to sit lower, so the load can take the source-gate voltage of strong inversion. Each stage runs 80 % of its side current in a pfet bleed (L = 1 um, mirrored from pbias, which the bias cell derives from the nbias branch that also sets the tails), and the load carries 15 to 17 % in strong inversion. The pairs of all three stages run at 1.25 uA per um of width (stage 1 at L = 0.3 um for its offset, stages 2 and 3 at 0.15 um), so the one vcm leaves the tails of stages 2 and 3 at least the margin of stage 1.

An attempt with the pairs at 0.625 uA/um (96 and 48 um wide) lowered vcm by 25 mV but slowed the overload recovery by about 2 ns, because the stage output and the next stage's input grew with the width. The loads of stages 2 and 3 are 0.42 / 0.25 um, at the stage 1 load's current per square, since a 0.5 / 0.15 um load gave them a gain under 6 at ff_hot.

## 4 Result

The operating point from `bench/noise.spice` on the schematic (DAC array in the conversion state, schematic of commit c004394) is given below. Margins are VDS less VDsat, with VDsat from bench copies of one finger driven to the device's node voltages.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff, 110 C, 1.7 V |
|---|---|---|---|---|---|
| a1, a2 = a3 | 12.5, 8.1 | 12.2, 9.2 | 10.7, 8.4 | 10.7, 6.9 | 10.3, 6.0 |
| chain gain to the latch input | 697 | 889 | 662 | 432 | 320 |
| tail margin, stage 1, 2, 3 (V) | 0.13, 0.16, 0.16 | 0.12, 0.12, 0.12 | 0.16, 0.17, 0.17 | 0.15, 0.22, 0.22 | 0.15, 0.20, 0.20 |
| pair margin, stage 1, 2, 3 (V) | 0.40, 0.40, 0.40 | 0.24, 0.25, 0.25 | 0.31, 0.33, 0.33 | 0.61, 0.59, 0.59 | 0.41, 0.39, 0.39 |
| diode share, stage 1, 2, 3 | 0.15, 0.16, 0.16 | 0.17, 0.17, 0.17 | 0.17, 0.17, 0.17 | 0.14, 0.15, 0.15 | 0.15, 0.16, 0.16 |
