# Preamplifier clamp

## 1 Failure

The plan clamps each stage's differential output with back-to-back nfet_01v8_lvt diodes conducting near 0.3 V. In the first cut such clamps held the output difference only at about 0.65 to 0.75 V, so the first cut used an nfet_01v8 diode from each output to its own stage's tail node. That clamp relies on the output common mode sitting at vcm, which the gain repair ended: the stage 1 output now sits 0.47 V under vcm at ss_cold and 0.05 V above it at ff_hot, so a clamp to the tail would never conduct at ss_cold and would conduct at balance at ff_hot.

Back-to-back pfet_01v8_lvt diodes, each in its own well, were tried next. They held the stage 1 output difference at 0.9 V at ss_cold and leaked about 0.4 uA at 50 mV at ff_hot, which took the stage 2 gain at ff_hot to 5.8, against 6.9 with the clamp below.

## 2 Cause

Any clamp that turns on at a device threshold inherits the threshold's spread over corners (for an 8 um pfet_01v8_lvt, 0.12 V for 1 uA at ff_hot and 0.62 V for 10 uA at ss_cold), while the voltage that matters is the output's distance from its own common mode.

## 3 Fix

Each stage carries a small reference leg: a copy of the load (0.42 um wide, at the load's length) from vdd gives the output common mode on node cmcopy, a pfet_01v8 diode (4 / 0.15 um) under it gives vclamp, and an nfet from nbias sinks 2 uA. Two pfet_01v8 devices of the same size as the diode connect outp and outn with their gates on vclamp. At balance their source-gate voltage is that of the diode at a lower density, so they stay in weak inversion and load the outputs little, and they conduct when either output rises about 0.3 V over the common mode at every corner. The clamp current flows into the low side, which also keeps that side from falling onto the pair's tail. The body of every pfet is on vdd. The reference diode and the clamps were later moved to pfet_01v8_lvt of 4 / 0.35 um, because the pfet_01v8 diode did not fit under the load copy at ss, -20 C and 1.7 V (see the note on recovery after a single-bit step).

## 4 Result

After the +0.5 V trial the stage 1 output difference settled at 0.77 V at ss_cold and 0.47 V at ff_hot (standalone development deck, schematic of commit 4037de7). With the pfet_01v8_lvt diodes on an earlier sizing of the same stage it had settled at 0.92 V and 1.07 V. With all three stages clamped this way, the shortest strobe delay that decides a -1 mV input right after the +0.5 V trial in both directions is given below (standalone development deck, schematic of commit 4037de7, runs tran_s_12 to tran_s_16).

| Corner | tt | ss_cold | ss_hot | ff_hot | ff, 110 C, 1.7 V |
|---|---|---|---|---|---|
| shortest Td (ns) | 12 or less | 15 | 12 or less | 12 or less | 12 or less |
