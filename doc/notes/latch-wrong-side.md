# Latch decides against its input after a large trial

## 1 Failure

The decision bench (schematic, nominal devices, bench-driven phases and codes) gave the right decision within 21.3 ns in both directions at ss_cold, but not at tt, ss_hot and ff_hot. At tt the MSB trial (+0.48 V on the top plates, +0.86 V at the latch input) decided right, and the next trial, at -1.06 mV on the top plates and -61 mV at the latch input, went to outp, which is the wrong side. The strobe one cycle later, with the same input, went to outn. The held decision was therefore right only 81.5 ns after the DAC step.

## 2 Cause

Not yet found. The latch input had settled to -61 mV before the strobe, which is far beyond any latch offset of nominal devices, so the stage chain is not at fault. At the start of the MSB trial's strobe both outputs rose together for about 0.5 ns before outp won, which set and reset the SR latch in turn. The suspects are the latch's own reset, whose precharge devices are 0.5 um wide, and the common mode of the latch inputs after a saturating trial, which the bench does not yet print.

## 3 Fix

Open. The row stands in the pending list with its figures. The next step is a latch-only bench that replays the latch input waveform of this run and prints the internal nodes at each strobe.
