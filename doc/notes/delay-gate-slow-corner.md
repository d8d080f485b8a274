# dlygate4sd3_1 at the slow corner

## 1 Failure

The first sense delays of sample and sampleb used the kit's dlygate4sd3_1. The sequencer simulated at tt, but at ss_cold and ss_hot ngspice stopped before the transient with a fatal BSIM4 parameter error.

## 2 Cause

The cell's pfet_01v8_hvt of W = 0.42 um and L = 0.5 um falls in a model bin whose ss parameters are out of range (Dsub = −0.059 and Pclm = −0.145, both checked as fatal). Any netlist holding this cell fails at the ss corners. The other delay cells tried (dlygate4sd1_1, dlygate4sd2_1, dlymetal6s6s_1, clkdlybuf4s50_1) simulate at every corner.

## 3 Fix

The sense and wait delays used clkdlybuf4s50_1 (0.43 ns at tt, 0.59 ns at ss_cold, 0.35 ns at ff_hot for a rising edge into 5 fF), with one dlygate4sd1_1 in each sense chain.

## 4 Drawn sequencer

The sequencer now has no delay cell. The bin that fails covers pfet_01v8_hvt of W from 0.42 to 0.55 um and L from 0.5 to 1 um. A first drawn sample gate with pfets of W = 0.42 um and L = 0.5 um stopped ngspice at ss_cold with the same error (Dsub = −0.0586 and Pclm = −0.145), so the sampling gates use W = 0.6 um and L = 0.7 um. No other drawn device falls in the bin.
