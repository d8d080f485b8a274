# Comparator noise

## 1 Failure

The plan's stage 1 thermal noise of 60 uV and frozen C12 term of 55 uV assume a channel noise factor near 2/3. The kit's BSIM4 models give a drain noise of 1.3 to 2.6 times 4kT gm for the pair in weak and moderate inversion (nfet_01v8, 60 um, 48 uA, L = 0.15 to 1 um, at tt), and the bleed pfets add about a fifth of the pair's noise power. With C12 at 250 fF, C23 at 150 fF and no band limit after stage 3, a development run at tt gave 113 uV in the amplifying state and 65 uV frozen on C12, 131 uV in all.

## 2 Cause

The noise frozen on a coupling capacitor is about 2 kT gamma / (A C) referred to the stage's input, with A the stage gain and C the load at reset, so it needs a large A C. The amplifying-state term is the input noise density (7.5 nV per root hertz at ss_cold) over the chain's noise bandwidth, which the slew-limited overload recovery does not allow to be made much smaller.

## 3 Fix

C12 is 1.2 pF and C23 0.4 pF, which also raise the coupling ratios to 0.95 and 0.87. An 8 kOhm high_po resistor and a 150 fF MIM at each latch input set the last pole at every corner, and the resistor keeps that capacitor off stage 3's own output node. The bench counts the frozen noise twice over, once as the plan asks (rst1 and rst2 closed across C12, then rst3 closed across C23) and once in the release sequence itself (rst2 open, rst3 closed, across C23, where the rst2 noise cancels and stage 1's output noise stays seen through stage 2), and it takes the larger.

## 4 Result

At the schematic level `bench/noise.spice` gives 100.7 uV rms at tt, 82.5 at ss_cold, 106.6 at ss_hot and 131.5 at ff_hot, all within the specification's 150 uV. The plan's 85 uV is met only at ss_cold, and the stretch of 80 uV at no corner. ff_hot is the worst corner because its chain bandwidth is the widest (58 MHz) and its gains the lowest.
