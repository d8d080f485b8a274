# Corner crossings

## 1 Runs

The sign-off corners take process, supply, temperature and passives together. The crossings below take them apart, as the specification's ranges allow, and run each block's shortest benches once, outside CI. The kit's device and passive corners are independent, so slow devices meet low passives and fast devices high passives, at both ends of the temperature range. The noise bench holds the bias cell, the comparator and the DAC array, the latch and decision benches add the sequencer, and the convert bench is the whole converter with the gating cell and the co-simulated controller. Every bench simulates the extracted comparator core with its parallel fingers merged.

The crossings are corners of `bench/crossings.toml`, which includes the converter's configuration and adds them. They are listed below.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_low | ss | 1.7 | -20 | nominal |
| fast_hot_low | ff | 1.7 | 110 | low |
| slow_passives_low | ss | 1.8 | 27 | low |
| fast_passives_high | ff | 1.8 | 27 | high |
| slow_cold_passives_low | ss | 1.7 | -20 | low |
| slow_hot_passives_low | ss | 1.7 | 110 | low |
| fast_cold_passives_high | ff | 1.9 | -20 | high |
| fast_hot_passives_high | ff | 1.9 | 110 | high |

The configuration adds one project row, the recovery margin of the decision bench (the strobe's time less the last instant at which the latch input had the wrong sign, worse of the two cases), at least 3 ns at every corner and crossing. The command is `make crossings`, which runs `signoff sim bench/crossings.toml noise latch decision convert` at the eight crossings into `build/crossings`.

## 2 Results

The figures below come from `make crossings` on commit a19f3e2, four simulations at a time. The run took 18.8 minutes and 71 CPU minutes, and make exited 1 because of the failing case of section 3.

| Figure | Limit | slow_cold_low | fast_hot_low | slow_passives_low | fast_passives_high | slow_cold_passives_low | slow_hot_passives_low | fast_cold_passives_high | fast_hot_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| noise, vn_uv (uV rms) | 150, stretch 80 | 70.9 | 93.3 | 77.7 | 78.3 | 72.7 | 86.5 | 73.7 | 86.8 |
| chain gain to the latch input | | 793 | 310 | 858 | 426 | 772 | 665 | 553 | 432 |
| vcm (V) | | 0.947 | 0.901 | 0.958 | 0.906 | 0.947 | 0.953 | 0.910 | 0.908 |
| window margins, lower and upper (V) | | 0.017, 0.053 | 0.045, 0.099 | 0.041, 0.142 | 0.027, 0.194 | 0.017, 0.053 | 0.058, 0.047 | 0.018, 0.290 | 0.054, 0.292 |
| latch overdrive (V) | | 0.71 | 0.93 | 0.73 | 0.89 | 0.71 | 0.79 | 0.85 | 0.92 |
| decision, t_ns | 30 | 25.73 | 19.73 | 23.79 | 21.17 | 25.76 | 22.79 | 21.72 | 19.28 |
| decision, Td from the DAC step (ns) | | 23.80 | 18.24 | 22.08 | 19.89 | 23.82 | 20.86 | 20.31 | 17.95 |
| recovery margin, first and mirror case (ns) | 3, project row | 9.71, 7.29 | 5.86, 6.34 | 10.93, 10.64 | 8.64, 8.49 | 7.96, 8.14 | 6.27, 6.59 | 11.83, 9.88 | 5.21, 4.98 |
| decision, controller delay seen (ns) | | 2.62 | 2.60 | 2.60 | 2.60 | 2.61 | 2.60 | 2.60 | 2.60 |
| latch, wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch input at the small trials (mV) | | -370, +440 | -132, +156 | -337, +344 | -187, +213 | -395, +428 | -233, +346 | -78, +94 | -116, +163 |
| convert, err_lsb | 2 at tt, 3 | 0.4 | 0.6 | 0.4 | 0.4 | 0.4 | 0.4 | 697.4, failing | 0.4 |
| convert, gain error (LSB) | reported | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | -916.6 | 0.21 |
| convert, power (mW) | 0.9 at tt | 0.533 | 0.580 | 0.583 | 0.601 | 0.531 | 0.558 | 0.631 | 0.669 |

Every row holds at every crossing except the convert bench's linearity rows at fast_cold_passives_high (section 3). The noise stretch figure of 80 uV is missed at fast_hot_low, slow_hot_passives_low and fast_hot_passives_high. The noise bench's figures at the first four crossings equal those of earlier runs, since its deck runs a .noise analysis with the array in a fixed state and no conversion. The strobe delay follows the devices alone, so the slow, cold crossings give the same Td whatever their passives. The thinnest recovery margin is 4.98 ns at fast_hot_passives_high, and the longest decision 25.76 ns at slow_cold_passives_low. The thinnest window margin is the lower one at slow_cold_low and slow_cold_passives_low, 17 mV.

The convert bench's codes of the six DC inputs are given below. At fast_hot_low and fast_cold_passives_high, -0.57 V gave 219 against 220 elsewhere.

| Input (V) | -0.95 | -0.57 | -0.19 | 0.19 | 0.57 | 0.95 |
|---|---|---|---|---|---|---|
| Ideal code | 25.6 | 220.2 | 414.7 | 609.3 | 803.8 | 998.4 |
| slow_cold_low, slow_passives_low, fast_passives_high, slow_cold_passives_low, slow_hot_passives_low, fast_hot_passives_high | 25 | 220 | 414 | 609 | 803 | 998 |
| fast_hot_low | 25 | 219 | 414 | 609 | 803 | 998 |
| fast_cold_passives_high | 896 | 219 | 414 | 609 | 803 | 998 |

## 3 Failing case

At fast_cold_passives_high (ff, 1.9 V, -20 C, high passives) the convert bench's first conversion, the first after reset, gave 896 for -0.95 V, against 25.6, and the five conversions after it were right. The bench starts from the operating point that ngspice finds before the transient. At this crossing the direct solution failed and gmin stepping ended with nbias at 0.01 V and vcm at 0.35 V, while the noise bench's own operating point at the same crossing gives vcm of 0.910 V. In a development copy of the convert deck cut to 1.3 us, nbias rose slowly from there, through 0.49 V at 250 ns to 0.66 V at 0.8 us, and vcm through 0.52 V at 250 ns to 0.93 V at 0.8 us and 1.02 V at 1 us, so the first conversion stored its offsets (rst2 opens near 260 ns) and sampled while the bias was still settling. The same deck on commit 5833240, with the earlier strobe delay, gave 960 for the same input, so the repair of the strobe delay does not cause it. The decision and latch benches run a whole conversion of history first and were right at this crossing.

The case is listed in `signoff/pending` under the crossings' linearity rows. The bias cell alone at this crossing, in a development deck with the bench's 10 uA and istrobe on a 0.85 V source, has one operating point (nbias 0.663 V) and reached it from all nodes at zero in about 1 us (0.020 V at 5 ns, 0.663 V at 1 us). The point from gmin stepping is therefore not a second state of the circuit but a start from which the bias settles as it does after power-up. A converter must wait for its bias to settle after power-up before its first result is used, and the datasheet's reset section does not yet give that wait.

## 4 Earlier runs

The first run, on commit 182abbb, missed the decision and latch rows at slow_cold_low and slow_passives_low, where the mirror case held the wrong decision for a cycle. The cause was the clamp reference, which collapsed at the slow corners (design note on the recovery after a single-bit step). A run on commit 875ef13, with the first four crossings, held every row, with a recovery margin of 2.22 ns in the mirror case at slow_cold_low. Adding the four crossings of slow devices with low passives and fast devices with high passives then found the strobe delay's MIM ramp too short at the slow ones, which was repaired (design note on the strobe delay against slow devices with low passives).

The droop row, a code shift from a droop of 100 mV across the offset-storage edges, runs at tt only and is not among the crossings. It was run once by `signoff sim signoff/adc.toml droop --corner tt` on commit a84d606. rst2 opened at 263.83 ns and rst3 at 269.50 ns, inside the droop, and the drooped and the steady conversion both gave code 614, a shift of 0 LSB against the limit of 1 LSB. It was not run again on commit a19f3e2 outside CI.

The decision bench was also run once at ff_hot with the controller's delay at the flow's fast end in place of its slow end, on the decks of the design note on the comparator benches in continuous operation, before the strobe delay's repair. The flow reports no clock-to-output at its fast corner, so half the slow end's delay stood in (1.35 ns against 2.7 ns). The decision took 19.661 ns against 19.663 ns with the slow end's delay, and the recovery margins were 7.06 and 7.52 ns against 6.96 and 7.55 ns, since the strobe's trigger passes the same delay as the bits (that note, section 3).
