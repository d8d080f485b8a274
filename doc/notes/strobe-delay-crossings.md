# Strobe delay at the process and capacitance crossings

## 1 Failure

With Td set to 17.9 ns at tt, the four corners held 17.6 to 19.1 ns, but the crossings of the ranges did not. The fast devices with low capacitance at 1.7 V and 110 C gave 15.5 ns in the whole sequencer. The slow devices with low capacitance at 1.7 V gave 14.3 ns in the delay cell alone, about 15.4 ns with the gates after it. Both are under the 16 ns that the decision budget allows.

## 2 Cause

The low MIM corner alone takes 12.6 % off the capacitance, which brings an 18 ns delay to 15.7 ns. The locked corners pair low capacitance with 1.9 V, whose larger ramp (vdd − 0.65 V) restores most of it. A crossing at 1.7 V loses that compensation. A nominal of 18 ns cannot hold 16 ns there whatever the detector does.

## 3 Fix

The ramp capacitor was raised from 7.5 um to 7.8 um square, so Td is 18.97 ns at tt. The table below gives the delay in the schematic, from the development deck of the whole sequencer at 10 uA.

| Case | Process, capacitance | vdd (V) | Temperature (C) | Td (ns) |
|---|---|---|---|---|
| tt | tt, nominal | 1.8 | 27 | 18.97 |
| ss_cold | ss, high | 1.7 | −20 | 20.20 |
| ff_hot | ff, low | 1.9 | 110 | 18.71 |
| crossing | ff, low | 1.7 | 110 | 16.45 |
| crossing | ss, low | 1.7 | 110 | 16.41 |
| crossing | ff, high | 1.9 | 110 | 23.16 |

A nominal of 18.0 ns returns with a capacitor of 7.5 um square, at the cost of the crossings above.

## 4 With the bias cell's istrobe

In the latch bench's deck, where istrobe comes from the bias cell and the sequencer drives the real comparator, the kit-cell sequencer gave 15.78 to 16.14 ns at the fast, low-supply crossing, and the drawn one 15.67 to 16.03 ns with the same capacitor. The drawn strobe delay therefore has a ramp capacitor of 8 um square. The sequencer note gives Td at every corner and crossing, from 16.29 ns (ff, low capacitance, 1.7 V, 110 C) to 22.97 ns (ff, high capacitance, 1.9 V, 110 C).

## 5 Later change

The ramp was later rebuilt on an nfet_01v8 capacitor charged from vss and read at the same detector, so Td no longer follows the MIM corner or the supply (design note on the strobe delay against slow devices with low passives).
