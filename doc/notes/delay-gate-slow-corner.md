# dlygate4sd3_1 at the slow corner

## 1 Failure

The first sense delays of sample and sampleb used the kit's dlygate4sd3_1. The sequencer simulated at tt, but at ss_cold and ss_hot ngspice stopped before the transient with a fatal BSIM4 parameter error.

## 2 Cause

The cell's pfet_01v8_hvt of W = 0.42 um and L = 0.5 um falls in a model bin whose ss parameters are out of range (Dsub = −0.059 and Pclm = −0.145, both checked as fatal). Any netlist holding this cell fails at the ss corners. The other delay cells tried (dlygate4sd1_1, dlygate4sd2_1, dlymetal6s6s_1, clkdlybuf4s50_1) simulate at every corner.

## 3 Fix

The sense and wait delays use clkdlybuf4s50_1 (0.43 ns at tt, 0.59 ns at ss_cold, 0.35 ns at ff_hot for a rising edge into 5 fF), with one dlygate4sd1_1 in each sense chain.
