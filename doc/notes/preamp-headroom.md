# Preamplifier headroom and gain

## 1 Failure

With an 80 % bleed, a gain near 10 needs the load at a gm/Id near 9, which is about 8 uA/um for a pfet_01v8 of 0.15 um. Its source-gate voltage is then 1.04 V at ss_cold, so vcm is 0.66 V at 1.7 V. The pair at 1 to 2 uA/um needs 0.69 to 0.74 V of gate-source voltage there, which leaves the tail no drain voltage at all. The pair's own VDS minus VDsat is never the limit, because vcm from the replica puts the input and output common modes together and the pair keeps its full gate-source voltage as VDS.

A 90 % bleed with a load in weak inversion gave a gain of 11 at tt, but at ss_cold the tails fell out of saturation (0.03 to 0.06 V of VDS minus VDsat), the tail current dropped by 8 %, the load current by half or more and the gain rose to 16 to 20 with half the bandwidth. The slow recovery of such a stage also missed the decision time.

## 2 Cause

The budget at ss_cold and 1.7 V is vdd less the load's source-gate voltage, the pair's gate-source voltage and the tail's VDsat (0.16 V). The short pfet_01v8 threshold is near 0.8 V at ss_cold and the nfet_01v8 in moderate inversion needs near 0.7 V, so about 0.05 V is left for overdrive on both. The gain of a stage is the ratio of the pair's gm/Id to the load's, divided by the load's share of the side current, so a load in weak inversion at an 80 % bleed gives only about 5.

## 3 Fix

The stage 1 load runs at 0.5 uA/um in weak inversion and the pairs at 1 uA/um, which holds 0.02 V of tail margin in stages 1 and 2 at ss_cold with the tails near saturation. Stage 1 keeps the 80 % bleed and has a gain of 4.6 to 6.5 over the corners. Stages 2 and 3 bleed 2/3 of the side current into a 2.5 uA/um load and have a gain of 3.0 to 3.9, which keeps their recovery fast. Their output common mode sits about 0.1 V below vcm, which their pairs tolerate. The product of the stage gains and coupling ratios, the chain gain to the latch input, is 34 (ff_hot) to 82 (ss_cold). A first cut of stages 2 and 3 with the pair at 2 uA/um put their tails 0.014 V into triode at ss_cold and gave a noise operating point with another gain, so their pairs were widened to 30 um.

## 4 Remaining margin

Over 20 mismatch samples at ss_cold the stage 1 load current ranged from 2.8 to 11 uA, because it is the small difference of the tail and bleed currents. The load current stayed positive in every sample, and the sigma of stage 1's input offset was 1.13 mV.
