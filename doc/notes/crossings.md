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
