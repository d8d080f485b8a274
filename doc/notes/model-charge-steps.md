# DAC weights from charge steps

## 1 Failure

The first version of the model bench's DAC deck (`model/cdac_weights.spice`) held both top plates with bench sources, stepped each bit's driver in turn and took each bit's capacitance as the integral of the holding source's current over a 15 ns window. At tt the bits read up to 3.8 % off their units: the p side low and the n side high, for example 432.6 fF against 449.6 fF for bit 5 and 13.40 fF against 14.05 fF for bit 0. A second version, with an integrating capacitor in place of the measure, still read every p bit low and every n bit high, by 0.5 to 4 fC a window.

## 2 Cause

Two faults added up. ngspice takes its first step after each breakpoint by backward Euler, while the measure integrates the stored current by the trapezoidal rule, so the charge of every edge was counted wrongly. The holding sources then followed vcm through a copy, and vcm drifted by about 16 uV every 10 ns through the run. With 15.2 pF on each top plate the drift moved about 2.4 fC a window into both sides alike, which reads as a lower p bit and a higher n bit.

## 3 Fix

The current of each holding source drives a bench capacitor of 1 pF, which the simulator integrates by the same rule as the array at every step, so its voltage is the charge to the simulator's own accuracy. The holding level is set to vcm's operating point once before the transient, so the top plates no longer move during the steps. The deck at tt now reads 14.05 fF for bit 0 and for the dummy on both sides, 7.191 pF for bit 9, and a worst bit error of 0.008 LSB against its binary share, in 1.0 s of analysis.
