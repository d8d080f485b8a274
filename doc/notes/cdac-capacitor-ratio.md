# DAC capacitor ratio over the capacitance corners

## 1 Failure

A first version of the array built each weight as one square cap_mim_m3_1 of the area of its units (59.81 um square for 512 units), sized so that every weight was exact at nominal capacitance. At the ss_cold corner, where the capacitance is high, the DAC lost monotonicity at mid-scale.

## 2 Cause

The kit's MIM model computes C = Ca (W + dw) (L + dw), and dw changes with the corner (0.15 um nominal, 0.245 um at cap high, 0.055 um at cap low). A unit of 2.5 um gains 7.3 % from nominal to cap high, while a single 512-unit device gains only 0.3 %. Each large device therefore loses weight against the small bits and the dummy, and the loss grows with the device. A few devices of part of the area show the same error, only smaller.

## 3 Measurement

The figures below come from a development transient of the schematic (sample a 0.3 V differential input, step codes, read the top-plate differential), with the array swapped between the two constructions. An error is the distance from k (Vdac − Vin), with k fitted from codes 0 and 1023.

| Construction | Corner | Step 511 to 512 (LSB) | Error at code 768 (LSB) | Worst error over 11 codes (LSB) |
|---|---|---|---|---|
| one device a weight | tt | +1.00 | +0.001 | 0.001 |
| one device a weight | ss_cold | −1.12 | −1.30 | 1.30 |
| one device a unit | ss_cold | +1.00 | +0.009 | 0.009 |

## 4 Fix

Every weight is built from unit devices, one instance each (1024 a side), so the edge term scales with the weight at every corner. Each unit also keeps its own mismatch draw, which a copy made with `m` would not. The schematic draws each weight as one vector instance of units, which xschem expands into one device a unit. The unit devices add about a quarter to the DAC's simulation time against one device a weight.
