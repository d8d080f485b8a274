# Corner crossings

## 1 Runs

The sign-off corners take process, supply, temperature and passives together. The crossings below take them apart, as the specification's ranges allow, and run each block's shortest benches once, outside CI. The noise bench holds the bias cell, the comparator and the DAC array, the latch and decision benches add the sequencer, and the convert bench is the whole converter with the gating cell and the co-simulated controller. Every bench simulates the extracted comparator core with its parallel fingers merged.

The crossings are corners of `bench/crossings.toml`, which includes the converter's configuration and adds them. They are listed below.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_low | ss | 1.7 | -20 | nominal |
| fast_hot_low | ff | 1.7 | 110 | low |
| slow_passives_low | ss | 1.8 | 27 | low |
| fast_passives_high | ff | 1.8 | 27 | high |

The command is `make crossings`, which runs `signoff sim bench/crossings.toml noise latch decision convert` at the four crossings into `build/crossings`.

## 2 Results

The first run, on commit 182abbb, met every row at every crossing except the decision and latch rows at slow_cold_low and slow_passives_low. There the mirror case (a -0.5 V trial and then +1 mV) held the wrong decision for a cycle, 84.3 and 82.5 ns after the DAC step, and the latch bench counted one wrong decision at each. The cause was the clamp reference, which collapsed at the slow corners, and the fix is given in the note on the recovery after a single-bit step. The figures below come from `make crossings` on commit e16fda1, after that fix.

| Figure | slow_cold_low | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| noise, vn_uv (uV rms) | 70.9 | 93.3 | 77.7 | 78.3 |
| chain gain to the latch input | 793 | 310 | 858 | 426 |
| vcm (V) | 0.947 | 0.901 | 0.958 | 0.906 |
| window margins, lower and upper (V) | 0.017, 0.053 | 0.045, 0.099 | 0.041, 0.142 | 0.027, 0.194 |
| latch overdrive (V) | 0.71 | 0.93 | 0.73 | 0.89 |
| decision, t_ns | 21.3 | 18.0 | 19.2 | 22.6 |
| latch, wrong decisions | 0 | 0 | 0 | 0 |
| convert, err_lsb | 0.4 | 0.4 | 0.4 | 0.4 |
| convert, codes at -0.95 and +0.95 V | 25, 998 | 25, 998 | 25, 998 | 25, 998 |
| power (mW) | 0.504 | 0.551 | 0.550 | 0.578 |

Every row holds at every crossing. The lower window margin at slow_cold_low, 17 mV, is the thinnest margin of the set, and the noise stretch figure of 80 uV is missed at fast_hot_low.

## 3 Revised sequence and decks

The benches were run again on the revised conversion sequence of the architecture's section 3 (the DAC keeps the last code through the reset, rst2 opens at cycle 0 rising, the sampling instant is at cycle 3 falling), with the routed controller's clock-to-output of 2.58 ns, the real DAC gating cell in the comparator benches, a full-scale conversion before each measured one, and device bypass. The run was `signoff sim bench/crossings.toml noise latch decision convert --corner slow_cold_low,fast_hot_low,slow_passives_low,fast_passives_high -j 1 --out build/crossings`, the command of `make crossings` with one run at a time, on commit 875ef13. The configuration of the crossings needed no change, since it includes the converter's configuration with its benches and cells. The run took 20.4 minutes and 1225 s of CPU time.

The figures of every row and of the bench's margins are given below.

| Figure | Limit | slow_cold_low | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| noise, vn_uv (uV rms) | 150, stretch 80 | 70.9 | 93.3 | 77.7 | 78.3 |
| chain gain to the latch input | | 793 | 310 | 858 | 426 |
| vcm (V) | | 0.947 | 0.901 | 0.958 | 0.906 |
| window margins, lower and upper (V) | | 0.017, 0.053 | 0.045, 0.099 | 0.041, 0.142 | 0.027, 0.194 |
| latch overdrive (V) | | 0.71 | 0.93 | 0.73 | 0.89 |
| decision, t_ns | 30 | 21.07 | 18.08 | 19.16 | 22.60 |
| decision, recovery margin, first and mirror case (ns) | | 5.01, 2.22 | 4.18, 5.21 | 5.48, 6.08 | 10.69, 9.79 |
| decision, controller delay seen (ns) | | 2.61 | 2.60 | 2.60 | 2.60 |
| latch, wrong decisions | 0 | 0 | 0 | 0 | 0 |
| latch input at the small trials (mV) | | -96, +463 | -101, +144 | -234, +343 | -202, +216 |
| convert, err_lsb | 2 at tt, 3 | 0.4 | 0.6 | 0.4 | 0.4 |
| convert, gain error (LSB) | reported | 0.21 | 0.21 | 0.21 | 0.21 |
| convert, power (mW) | 0.9 at tt | 0.516 | 0.562 | 0.564 | 0.587 |

Every row holds at every crossing, and the noise stretch figure of 80 uV is again missed at fast_hot_low. The noise bench's figures equal those of section 2, since its deck runs a .noise analysis with the array in a fixed state and no conversion. The decision time is longest at fast_passives_high, 22.60 ns, as in section 2, where the strobe also comes latest after the DAC step (21.3 ns, against 16.5 to 19.1 ns at the other crossings), and its recovery margins there are the widest of the set. The thinnest recovery margin is the mirror case at slow_cold_low, 2.22 ns, and the thinnest window margin is still the lower one at slow_cold_low, 17 mV.

The convert bench's codes of the six DC inputs are given below. At fast_hot_low, -0.57 V gave 219 against 220 at the other crossings and in section 2, which moves that crossing's err_lsb from 0.4 to 0.6 LSB.

| Input (V) | -0.95 | -0.57 | -0.19 | 0.19 | 0.57 | 0.95 |
|---|---|---|---|---|---|---|
| Ideal code | 25.6 | 220.2 | 414.7 | 609.3 | 803.8 | 998.4 |
| slow_cold_low, slow_passives_low, fast_passives_high | 25 | 220 | 414 | 609 | 803 | 998 |
| fast_hot_low | 25 | 219 | 414 | 609 | 803 | 998 |

The droop row, a code shift from a droop of 100 mV across the offset-storage edges, runs at tt only and is not among the crossings. It was run once beside them by `signoff sim signoff/adc.toml droop --corner tt` on commit a84d606, whose decks and cells equal those of commit 875ef13. rst2 opened at 263.83 ns and rst3 at 269.50 ns, inside the droop, and the drooped and the steady conversion both gave code 614, a shift of 0 LSB against the limit of 1 LSB. The run took 40.7 s of analysis.

The decision bench was also run once at ff_hot with the controller's delay at the flow's fast end in place of its slow end, on the revised decks at the commit of the design note on the comparator benches in continuous operation. The flow reports no clock-to-output at its fast corner, so half the slow end's delay stood in (1.35 ns against 2.7 ns). The decision took 19.661 ns against 19.663 ns with the slow end's delay, and the recovery margins were 7.06 and 7.52 ns against 6.96 and 7.55 ns, since the strobe's trigger passes the same delay as the bits (that note, section 3).
