# Wait after power-up

## 1 Failure

The benches of the whole converter (convert, droop and over-range) start from ngspice's settled operating point and release rst_n after the second rising clock edge. From a cold start that release is too early. The deck `bench/startup.spice` runs the whole converter as the convert bench does (extracted comparator core, schematic bias, DAC, gating and sequencer, the controller through d_cosim with 2.58 ns clock-to-output, 50 Ohm a side at the input), but the supply, both references and the 10 uA bias current rise together from zero in 10 ns, the first clock edge comes at the end of that ramp, and the transient starts with every node at zero (`uic`, no operating point). The input is 0.19 V differential from the start, whose ideal code is 609. With rst_n released after the second rising edge, the first result was 0 at tt and at ss_cold, and valid rose for it.

## 2 Cause

The bias comes up in steps, and vcm is the last. A development copy of the deck with the bias cell's inner nodes saved (same corners, rst_n held to 3.1 us, run through `signoff sim`) gave the times below, at which each node came within 30 mV of the level it held at 3.0 us for good.

| Node | Driven by | tt (us) | ss_cold (us) |
|---|---|---|---|
| nbias | ibias through R1 into C1 and C2 | 0.56 | 0.67 |
| pbias | M2 against C3 and C4 | 0.80 | 0.97 |
| follower gate | M9 into C12 and the gates of M10 and M11 | 1.58 | 1.91 |
| vcm | the follower M11 | 1.65 | 2.01 |
| vcm, within 5 mV | the follower M11 | 2.27 | 2.52 |

The replica node follows pbias within about 0.2 us. The follower gate is charged only by M9's level current of about 2 uA, at about 1.7 V/us at tt and 1.5 V/us at ss_cold, and it climbs from under 0.1 V to 1.47 V (tt) and 1.55 V (ss_cold), so it takes the longest. Until it arrives vcm rests near 0.73 V (tt) and 0.76 V (ss_cold), a level not traced further, against its level of 0.93 and 0.95 V. A conversion started before then stores its offsets while vcm is still far from its level.

## 3 Wait

The datasheet states that rst_n is held low for at least 3.1 us, fifty clock cycles, after the supply, both references and the bias current reach their levels. That is 1 us beyond the shortest release that gave a right first result at ss_cold in the run below. The margin is kept for the corners that were not swept and for the 0.5 us steps between the releases. The circuit is unchanged.

## 4 Results

`make startup` on commit fe193be ran the deck at tt and ss_cold with rst_n released 27.5 ns after the 2nd, 10th, 18th, 26th, 34th, 42nd and 50th rising clock edge (`signoff sim bench/startup.toml startup --corner tt,ss_cold --at release=...`), three conversions each. The table gives the three results and vcm at the first sampling instant. `scripts/startup_figures.py` reads both.

| rst_n rises (us) | tt results | tt vcm at first sample (mV) | ss_cold results | ss_cold vcm at first sample (mV) |
|---|---|---|---|---|
| 0.1 | 0, 608, 609 | 752.3 | 0, 543, 609 | 763.5 |
| 0.6 | 543, 609, 609 | 714.6 | 504, 563, 609 | 712.2 |
| 1.1 | 591, 609, 609 | 746.7 | 0, 609, 609 | 753.0 |
| 1.6 | 609, 609, 609 | 941.7 | 0, 609, 609 | 914.8 |
| 2.1 | 609, 609, 609 | 933.7 | 609, 609, 609 | 953.9 |
| 2.6 | 609, 609, 609 | 931.9 | 609, 609, 609 | 948.7 |
| 3.1 | 609, 609, 609 | 931.7 | 609, 609, 609 | 947.5 |

At ss_cold with rst_n at 1.6 us, vcm stood 33 mV under its level at the first sampling instant, still rising, and the result was still 0. Every right result was 609, the code of the convert bench for 0.19 V at both corners. The 14 runs took 1863 s of analysis in all, 96 to 162 s each, four at a time.

The second command of `make startup`, run on commit 7d2d37d with eight simulations at a time, released rst_n at 3.1 us at each of the eight crossings of the specification's ranges (slow devices with low passives and fast devices with high passives among them). All three results were 609 at every crossing, and vcm at the first sampling instant lay within 1.2 mV of its level two conversions later, 901 to 958 mV. Those eight runs took 113 to 132 s of analysis each.

## 5 Open points

Only tt and ss_cold were swept over the release time. The crossings ran the stated wait alone, and ss_hot and ff_hot were not run from zero. Every run used a supply ramp of 10 ns, the clock running through the reset and the input present from the start. A slower supply ramp was not run. The follower gate's slow charge could be shortened in the bias cell, with a start-up current or a larger level current, which this change leaves for later.
