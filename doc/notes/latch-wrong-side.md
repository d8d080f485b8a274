# Latch decides against its input after a large trial

## 1 Failure

The decision bench (schematic, nominal devices, bench-driven phases and codes) gave the right decision within 21.3 ns in both directions at ss_cold, but not at tt, ss_hot and ff_hot. At tt the MSB trial (+0.48 V on the top plates, +0.86 V at the latch input) decided right, and the next trial, at -1.06 mV on the top plates and -61 mV at the latch input, went to outp, which is the wrong side. The strobe one cycle later, with the same input, went to outn. The held decision was therefore right only 81.5 ns after the DAC step.

## 2 Cause

Not yet found, but the latch keeps a memory of the saturating trial. During the MSB trial the latch inputs sat at 1.74 V and 0.88 V, since the stage 3 clamps let the difference reach 0.86 V. At the next strobe they had settled to 0.99 V and 1.05 V and the latch still went to outp. At the strobe after that, with the same inputs, it went to outn. At the start of the MSB trial's strobe outn also rose for about 0.5 ns before outp won, which set and reset the SR latch in turn. The suspects are the latch's own reset, whose precharge devices are 0.5 um wide, and charge left on the shared tail node by an input gate near the supply, since the tail is off during reset while the input devices still conduct.

## 3 Fix

Open. The row stands in the pending list with its figures. The next step is a latch-only bench that replays the latch input waveform of this run and prints the internal nodes at each strobe.
