# Phase driver crossing

## 1 Failure

A complementary driver built from kit inverters (inv_2 then inv_4 for the true output, inv_4 for the complement) crossed its outputs at 0.54 V and 0.80 V at tt and at 0.44 V and 0.68 V at ss_cold, into 70 fF. A first version from clock inverters crossed at 1.13 V and 0.74 V at tt in the sequencer, so the two devices of each transmission gate did not turn off together.

## 2 Cause

The inv cells pair a 0.65 um nfet with a 1 um hvt pfet, so their rising edges are slower than their falling edges and both crossings fall below mid-supply. The clock inverters have balanced edges, but the complement takes one stage and the true output two. The skew then moves one crossing up and the other down, and it grows with the input edge from the gate before.

## 3 Fix

The driver uses clkinv_2 and clkinv_4 cells with a cross-coupled clkinv_2 pair across the outputs, which holds the early output back until the late one moves. The figures below come from a development netlist of one driver into 70 fF, driven by a nand2_1, at the three corners that were run (mid-supply is 0.90, 0.85 and 0.95 V).

| Driver | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| inv_2, inv_4 | 0.54, 0.80 | 0.44, 0.68 | 0.58, 0.84 |
| clkinv, no pair | 0.79, 1.08 | 0.68, 0.98 | 0.83, 1.12 |
| clkinv with clkinv_2 pair | 0.86, 0.95 | 0.75, 0.85 | 0.92, 0.98 |

The first figure of each pair is the crossing with the true output rising.

In the sequencer schematic built from kit cells every crossing lay between 0.70 V and 1.04 V at the four corners, with 50 fF loads.

## 4 Transistor-level driver

The driver is now drawn as ten transistors with junction areas, each stage one device of the total width of the kit cell it replaces. With the kit's widths the drain junctions slowed the rising edges, and both crossings of the iso driver fell to 0.77 V and 0.70 V at tt and to 0.62 V at ss_cold. The pfets of the outputs are therefore 6 um (1.5 times those of a clkinv_4) and those of the cross-coupled pair 4.5 um. The figures below come from the sequencer note's development deck, the latch bench with the real comparator loads.

| Driver | tt (V) | ss_cold (V) | ss_hot (V) | ff_hot (V) |
|---|---|---|---|---|
| iso, kit cells | 1.07, 0.92 | 0.96, 0.80 | 1.10, 0.93 | 1.05, 0.98 |
| iso, drawn with kit widths | 0.77, 0.70 | | | |
| iso, drawn, pfets 1.5 times wider | 1.00, 0.85 | 0.85, 0.71 | 1.02, 0.87 | 0.98, 0.86 |
| rst2 opening, drawn, pfets 1.5 times wider | 1.03 | 0.88 | 1.05 | 1.05 |
| rst1 opening, drawn, pfets 1.5 times wider | 1.32 | 1.14 | 1.27 | 1.35 |

The first figure of each iso pair is the crossing with iso falling. rst1 carries 1.3 pF of switch gates, so its crossing lies high in both versions.
