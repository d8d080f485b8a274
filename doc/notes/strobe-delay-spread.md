# Strobe delay spread with a standard-cell detector

## 1 Failure

The first strobe delay read its ramp with a kit inv_1. At a constant 10 uA its Td ran from 16.8 ns at ff_hot to 23.2 ns at ss_cold, a spread of 1.38, before any gate delay after the detector. With the gates that follow, ss_cold would have left no margin below 24 ns.

## 2 Cause

The delay is C (vdd − Vth) / I, and the MIM capacitance is 13.7 % high at ss_cold and 12.6 % low at ff_hot. The low supply of the slow corners can offset the high capacitance only if Vth holds still. The inv_1 threshold fell from 0.79 V at tt to 0.71 V at ss_cold, because its hvt pfet weakens at cold. The detector also lagged the slow ramp (about 50 mV/ns), because near its threshold it had little current to drive its own load. It switched with the ramp at 0.63 V at ss_cold against its static 0.71 V, a lag of about 1.7 ns, and at tt the lag was about 0.5 ns.

## 3 Measurement

The figures below come from a development netlist of the delay core alone, each variant with its own bias diode and bench current source (10 uA), with the same ramp capacitor (9.5 um square). A shared diode was tried first and gave wrong figures, because each mirror's switching kicks the diode node.

| Detector (nfet W, pfet W, L = 0.15 um) | tt (ns) | ss_cold (ns) | ss_hot (ns) | ff_hot (ns) | Spread |
|---|---|---|---|---|---|
| inv_1 | 19.3 | 23.2 | 20.4 | 16.8 | 1.38 |
| 4 um, 1 um | 20.95 | 22.49 | 21.92 | 20.12 | 1.12 |
| 8 um, 1 um | 22.73 | 24.04 | 23.97 | 22.20 | 1.08 |
| 16 um, 1 um | 25.02 | 26.16 | 26.35 | 24.83 | 1.06 |

Longer channels in the detector (0.3 to 1 um) were worse (spreads of 1.15 to 1.24), because they slowed it.

## 4 Fix

The detector is an nfet_01v8 of 16 um against a pfet_01v8 of 1 um. Its threshold stays near the nfet's (about 0.65 V) at every corner and its strong pull-down reads the ramp with little lag. Its gate adds about 25 fF to the ramp, and the MIM was resized for the delay. The regenerative nfet ends its crowbar current once the output has risen. In the schematic, Td at constant current ran from 18.71 ns (ff_hot) to 20.20 ns (ss_cold). The drawn sequencer takes the detector's output as the cell's output without the two kit inverters that followed it, and gates the regenerative nfet from it.

## 5 Later change

The ramp was later rebuilt on an nfet_01v8 capacitor charged from vss and read at the same detector, so Td no longer follows the MIM corner or the supply (design note on the strobe delay against slow devices with low passives).
