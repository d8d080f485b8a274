# Stage 1 offset and recovery

## 1 Failure

The first sizing of the repaired stage 1 had a 48 / 0.15 um pair and a 0.5 / 0.15 um load. Over 20 fixed-seed mismatch draws at tt (one device pair at a time, development deck mm1), the pair's threshold difference had a sigma of 3.3 mV and the load's source-gate difference at 10 uA a sigma of 26 mV, which the stage gain of 9 refers to 2.9 mV at the input. Stage 1's input offset sigma was therefore near 4.4 mV, against the 3 mV that keeps three sigma times A1 inside the stage's linear range.

## 2 Cause

Both devices were sized for speed and headroom alone (7.2 um² and 0.075 um²), and the short load's mismatch counts fully at a gain near 10, because the load carries only 15 % of the side current.

## 3 Fix

The attempts are given below. Recovery is the shortest strobe delay that decides -1 mV right after +0.5 V in both directions at ss_cold (standalone development deck, Td stepped by 1 ns).

| Attempt | Pair | Load | A1 at ss_cold | Offset sigma (mV) | Recovery at ss_cold (ns) |
|---|---|---|---|---|---|
| 1 | 48 / 0.15 um | 0.5 / 0.15 um | 9.7 | about 4.4 | 13 |
| 2 | 48 / 0.5 um | 1 / 0.3 um | 14.2 | about 2.0 | 16 |
| 3 | 96 / 0.15 um | 1 / 0.3 um | 8.8 | about 2.7 | 14 |
| 4 | 48 / 0.3 um | 1.5 / 0.3 um | 12.1 | 2.3 | 15 |

Attempt 4 is kept. Its pair has a threshold-difference sigma of 2.0 mV and its load a source-gate difference sigma of 13 mV at 9 uA (20 draws at ss_cold, development deck mm2), 1.1 mV at the input, so stage 1's input offset sigma is about 2.3 mV. The pair of attempt 2 recovered slowest because its gate capacitance is three times that of the short pair, and attempt 3 needs its own reset level, since its pair density differs from that of stages 2 and 3. The figures of attempts 1 to 3 other than recovery are hand estimates from the same mismatch draws scaled by the square root of the area.
