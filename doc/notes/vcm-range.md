# vcm range and top-plate leakage

## 1 Failure

vcm from the replica is 0.883 V at ss_cold, 1.128 V at tt, 1.145 V at ss_hot and 1.482 V at ff_hot (bench/noise.spice, schematic). At ff_hot and 1.9 V, a top plate at vcm + 0.5 V is 1.98 V, above vdd. In the development decision deck the +0.5 V trial (top plates at vcm plus or minus 0.25 V) moved the differential top-plate voltage by 2 mV in about 110 ns at ff_hot, so the -1 mV that followed read as -3.06 mV.

## 2 Cause

The load is a short pfet_01v8 in weak inversion, whose source-gate voltage falls from 0.82 V at ss_cold to 0.42 V at ff_hot, and vcm follows it. A top plate above vcm makes the source of the rst1 pfet_01v8_lvt (160 / 0.35 um) the top plate itself, with its gate at vdd. The leakage of one off rst1 gate at ff_hot, from a DC run of the gate alone with its vcm side at 1.482 V, is given below.

| Top plate (V) | rst1 pfet L = 0.35 um (A) | L = 0.5 um (A) |
|---|---|---|
| vcm - 0.25 | 0.4 n | 0.01 n |
| vcm + 0.25 | 0.38 u | 0.03 u |
| vcm + 0.5 | 85 u | 14 u |

On 12 pF, 0.38 uA is 32 mV/us, and at vcm + 0.5 V the gate is partly on.

## 3 Status

Not fixed. The tail headroom at ss_cold needs vcm high, and the top-plate swing needs vdd - vcm above 0.5 V plus the pfet_01v8_lvt threshold margin at ff_hot. The short pfet load's spread over corners (0.4 V) is wider than the window between the two. A smaller top-plate swing (an attenuated DAC), a longer and wider rst1 pfet, or a top-plate reset level apart from the stage common mode would each need a change to the plan or its conventions.
