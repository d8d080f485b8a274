# Noise bench operating point

## 1 Failure

The first noise bench held the reset gates with a bench copy of the 1 um reset nfet carrying 20 pA (about 1.3 GOhm). At ss_cold, and after a change of stage 2 at tt, the amplifying-state gain from .noise was 2.7 times the gain from .ac in the same deck, and the noise figure moved between 45 and 69 uV with the solver options. A copy of 10 um carrying 2 nA (130 MOhm per um) cured this on 12 pF ideal capacitors, but with the DAC array in place the amplifying-state .noise fell back to a transient operating point again at ss_cold and ss_hot, and gave 1.47 V rms and 93.8 uV where the figure is 73 and 88 uV.

## 2 Cause

The operating point of .noise is computed again after that of .op and .ac. On nodes held by hundreds of megohms the solver tolerance of 1 pA is tens of millivolts, so Newton iteration, gmin stepping and source stepping can all fail on the second attempt although the first succeeded, and ngspice then takes a transient operating point without a message among the figures. A 1 TOhm shunt on every node (rshunt) cured ss_cold on ideal capacitors but not with the DAC array, and a 10 GOhm shunt moved the stage inputs by tens of millivolts.

## 3 Fix

The hold copy now carries 200 nA, which holds each reset gate at about 1.3 MOhm per um of width. The high-pass corners of the stage inputs move to 150 to 400 kHz, still below 1 MHz and two decades under the chain bandwidth, and the integral of the amplifying state runs from 10 kHz as before. The top plates, on the 400 um rst1 nfet, have their corner near 4 MHz, so the hold's kT/C on them (20 to 30 uV) falls inside the integral. The deck prints it apart with the figure it would leave, since in the converter that noise is the DAC's sampling kT/C. A hold ten times weaker on rst1 alone lowered that term by under 2 % and let ngspice fall back to a transient operating point at ss_hot. The copy sits on a buffered vcm, so its current does not load the replica. The deck prints the ratio of the gain in the noise sweep to the chain gain of the AC sweep at 1 MHz and withholds the noise figure when they differ by 2 % or more (a transient operating point gave ratios of 0.95 to 1.3), so an operating point taken elsewhere fails the row instead of passing a wrong figure. On the current schematic the ratio is 1.000 at all four corners and at ff, 110 C and 1.7 V.
