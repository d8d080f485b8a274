# vcm range and top-plate leakage

## 1 Failure

vcm from the first cut's replica of the load was 0.883 V at ss_cold, 1.128 V at tt, 1.145 V at ss_hot and 1.482 V at ff_hot (bench/noise.spice, schematic). At ff_hot and 1.9 V, a top plate at vcm + 0.5 V is 1.98 V, above vdd. In the development decision deck the +0.5 V trial (top plates at vcm plus or minus 0.25 V) moved the differential top-plate voltage by 2 mV in about 110 ns at ff_hot, so the -1 mV that followed read as -3.06 mV.

## 2 Cause

The load is a short pfet_01v8, whose source-gate voltage falls from 0.82 V at ss_cold to 0.42 V at ff_hot, and vcm followed it the wrong way. A top plate above vcm makes the source of the rst1 pfet_01v8_lvt (160 / 0.35 um) the top plate itself, with its gate at vdd. The leakage of one off rst1 gate at ff_hot, from a DC run of the gate alone with its vcm side at 1.482 V, is given below.

| Top plate (V) | rst1 pfet L = 0.35 um (A) | L = 0.5 um (A) |
|---|---|---|
| vcm - 0.25 | 0.4 n | 0.01 n |
| vcm + 0.25 | 0.38 u | 0.03 u |
| vcm + 0.5 | 85 u | 14 u |

## 3 Fix

vcm now comes from an nfet replica of the input pair. One 10 uA current from pbias runs through a diode-connected copy of a stage 1 pair device (8 / 0.3 um, the pair's 1.25 uA/um) and then through a copy of the tail held in triode (1 / 1.1 um), whose gate is also on vcm, as in a wide-swing cascode bias. The triode copy sets its own drain voltage to about the tail's VDsat plus 0.1 V, so vcm is the pair's gate-source voltage plus that, which is high where the tail needs headroom and low where the top plates need room. A pair replica fed from one mirror over a tail replica fed from another would set vcm by the small difference of the two currents, so the stack has a single current.

The tails moved from 4 uA/um to 1 uA/um (L = 1 um), which lowers their VDsat from 0.14 V to 0.08 V at ss_cold and opens the window at the bottom. The replica drives its own node, and an nfet follower copies it onto vcm (see the note on vcm start-up).

## 4 Result

The window's lower bound is the pair's gate-source voltage plus the tail's VDsat plus 0.1 V. Its upper bound keeps the top plates at vcm + 0.5 V at least 0.2 V under vdd. The margins below come from `bench/noise.spice` on the schematic with the DAC array in the conversion state (signoff sim at the four corners and a development copy of the deck at ff, 110 C and 1.7 V, schematic of commit c004394).

| Corner | vdd (V) | vcm (V) | lower margin (V) | upper margin (V) |
|---|---|---|---|---|
| tt | 1.8 | 0.932 | 0.034 | 0.169 |
| ss_cold | 1.7 | 0.947 | 0.018 | 0.053 |
| ss_hot | 1.7 | 0.953 | 0.058 | 0.047 |
| ff_hot | 1.9 | 0.909 | 0.054 | 0.292 |
| ff, 110 C, 1.7 V | 1.7 | 0.901 | 0.045 | 0.099 |

vcm now spans 0.90 to 0.95 V over the corners instead of 0.88 to 1.48 V. At ff, 110 C and 1.7 V the top plates reach at most 1.40 V, 0.3 V under vdd.

## 5 Leakage of the off rst1 gate

At that corner the first cut's rst1 pfet_01v8_lvt (160 / 0.35 um) still leaked 18.6 nA with its gate at vdd and the top plate at vcm + 0.5 V, which misses the 1 nA that the window's upper bound asks. The pfet is needed at ss_cold, where the nfet_01v8_lvt (40 / 0.15 um) with its source near 0.96 V had 1.4 kOhm and the pfet carried the reset. rst1 is therefore now mostly nfet (400 / 0.15 um) with a pfet of 80 / 0.5 um. The DC runs of one gate (development deck leak, vcm of the table above) are given below.

| rst1 | on-resistance at ss_cold (Ohm) | off leakage at ff, 110 C, 1.7 V, top at vcm + 0.5 V (nA) |
|---|---|---|
| nfet 40 / 0.15, pfet 160 / 0.35 um | 99 | 18.6 |
| nfet 40 / 0.15, pfet 560 / 0.75 um | 103 | 0.70 |
| nfet 400 / 0.15, pfet 80 / 0.5 um | 103 | 0.46 |

The last row is kept. Its gate loads are about 0.69 pF on rst1 and 0.55 pF on rst1b when on, against 0.07 pF and 0.84 pF before, while the long wide pfet of the second row would have put 5.3 pF on rst1b. At the other corners it stays under 0.04 nA, and with the top plate at vcm - 0.5 V under 0.1 nA at every corner.
