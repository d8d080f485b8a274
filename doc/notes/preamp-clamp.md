# Preamplifier clamp

## 1 Failure

The plan clamps each stage's differential output with back-to-back nfet_01v8_lvt diodes conducting near 0.3 V. In the schematic such clamps (W = 2 to 10 um, L = 0.15 um) held the output difference only at about 0.65 to 0.75 V. After a +0.5 V trial the cut-off side of stage 1 rose to vdd, and it came back only on the load's share of the side current (12 uA) in about 10 ns. At tt the -1 mV that followed decided right only for a strobe delay of 19.1 ns or more, against 16 ns at the short end of the strobe delay range.

## 2 Cause

The clamp's source sits at the output common mode, 0.88 to 1.48 V over the corners, and its body at vss. The body effect lifts its threshold to about 0.6 to 0.7 V. With its body tied to its source the nfet_01v8_lvt still carries only 0.7 nA/um (L = 1 um) to 2 nA/um (L = 0.15 um) at 0.3 V at tt, against the 48 uA bleed current that the clamp must take. A pfet_01v8_lvt in its own well behaves alike and carries 0.4 nA/um at 0.3 V at ss_cold.

## 3 Fix

Each output has an nfet_01v8 diode to its own stage's tail node (stage 1: 2 / 0.5 um, stages 2 and 3: 4 / 0.25 um). At balance its gate-source voltage equals the pair's, so it carries little (1.4 uA in stage 1 and 0.05 uA in stage 2 at tt) and tracks the pair over corners. When one side cuts off, that output rises until the clamp takes the bleed current, and stage 1's output difference settles near 0.57 V at tt (0.49 to 0.58 V over the corners) instead of 0.75 V. When the input reverses, the tail node falls back and the clamp discharges the high side into the tail. The cost is a lower stage 1 gain (5.0 against 5.9 at tt).

## 4 Result

The shortest strobe delay for a right decision, from the development transient deck of section 4 of the comparator note, is given below.

| Clamp | tt (ns) | ss_cold (ns) | ss_hot (ns) | ff_hot (ns) |
|---|---|---|---|---|
| back-to-back nfet_01v8_lvt (3 and 2 um, L = 0.15 um) | 19.1 | 24.8 | 19.1 | not run |
| nfet_01v8 to the tail | 13.1 | 12.4 | 15.4 | 7.1 |
