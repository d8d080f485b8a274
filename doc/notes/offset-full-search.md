# Full offset search of the twenty samples

## 1 Run

`make offset_full_search SAMPLES=1-20 WORKERS=7` was run once at tt on commit f772bba, outside CI, with the extracted comparator core. For each mismatch sample it bisects the input level of one whole conversion until the two conversions that bracket the tenth trial's flip lie within 0.05 mV of the top-plate differential x, and reports the middle of that bracket. Every sample took 11 conversions and closed with a bracket of 0.029 mV. The 220 conversions took 27 minutes on seven threads, about 3 CPU hours.

## 2 Results

The flips of the full search are given below beside the in-run search of the offset bench, whose figures come from the whole CI run on commit 0baf890 (the same circuit and seeds).

| Sample | Full search (mV) | In-run search (mV) | Difference (mV) |
|---|---|---|---|
| 1 | -0.368 | -0.262 | -0.106 |
| 2 | -0.183 | -0.075 | -0.108 |
| 3 | -0.289 | -0.143 | -0.146 |
| 4 | -0.311 | -0.145 | -0.166 |
| 5 | -0.146 | -0.010 | -0.136 |
| 6 | -0.096 | -0.018 | -0.078 |
| 7 | -0.221 | -0.095 | -0.126 |
| 8 | -0.070 | -0.050 | -0.020 |
| 9 | -0.127 | -0.049 | -0.078 |
| 10 | -0.198 | -0.072 | -0.126 |
| 11 | -0.301 | -0.194 | -0.107 |
| 12 | -0.287 | -0.141 | -0.146 |
| 13 | -0.225 | -0.137 | -0.088 |
| 14 | -0.212 | -0.095 | -0.117 |
| 15 | -0.201 | -0.055 | -0.146 |
| 16 | -0.149 | -0.042 | -0.107 |
| 17 | -0.180 | -0.132 | -0.048 |
| 18 | -0.248 | -0.112 | -0.136 |
| 19 | -0.103 | -0.054 | -0.049 |
| 20 | -0.127 | -0.078 | -0.049 |

The statistics of the two searches are given below.

| Figure | Full search | In-run search |
|---|---|---|
| Mean (mV) | -0.202 | -0.098 |
| Sigma, 20 samples (mV) | 0.081 | 0.062 |
| \|mean\| + 3 sigma (mV) | 0.44 | 0.28 |

Both meet the specification's limit of 1.5 mV. The two searches rank the samples alike (correlation 0.88), but the in-run search reads 0.104 mV less negative on average, with a spread of 0.04 mV between samples. That is wider than either bracket, so the two methods do not agree within their resolution.

## 3 Cause

The full search reads the first strobe of the tenth trial, as a conversion does. The in-run search read the same strobe and then seven more with the code held, each after a small step of the injection capacitors, and the flip it reported came from those later strobes. The runs below, on copies of the offset deck at tt with sample 1's mismatch, separate the candidates. Each stops the search's injection at zero where the table says so, and reads the top-plate differential x and the three stage outputs 19.5 ns after each rising edge, just before the strobe.

| Run | Change to the deck | Result |
|---|---|---|
| in-run search | none | vos_mv -0.262 |
| injection at zero | the seven search steps at zero, x held at +0.054 mV | stage 3 output 112.1 mV at the tenth strobe, 103.6 mV at the eleventh and 102.7 to 104.5 mV at the later ones, with x moving by under 1 uV |
| injection at zero, no strobe after the tenth | strobe_enable low from 1000 ns | stage 3 output 102.5 mV where the eleventh strobe would come |
| injection at zero, input 0.38 mV higher | x held at -0.300 mV, between the two searches' flips | the tenth strobe decides low (x above the flip), all seven repeats high; stage 3 output -44.9 mV at the tenth strobe and -73.9 mV at the eleventh |
| as above, eleventh strobe left out | strobe_enable low from 1000 to 1065 ns | the twelfth strobe, the first after 125 ns without one, decides high |
| as above, time step capped at 0.2 ns | tran step cap 0.2 ns in place of 1 ns | tenth strobe low, eleventh high; stage 3 output -44.8 and -74.0 mV |

At the same x, the first strobe after the tenth trial's DAC step and the strobes after it decide opposite ways. Leaving a strobe out does not change the next one's decision or its input, so neither latch kickback nor a memory carried from strobe to strobe is the cause. A time step five times shorter gives the same decisions and stage outputs within 0.2 mV, which rules out the integration. The injection was held at zero in every run of the table after the first, so the capacitors' own coupling plays no part in the opposite decisions, and the capacitors sit on the top plates in the full search as well.

The cause is the preamplifier chain's settling after the tenth trial's step of one LSB (1.82 mV at the top plates). With x held at +0.054 mV, the stage outputs at the tenth strobe, 19.5 ns after the step, still lag their settled values as the next table gives, and a slower tail of under 1 % of the step lasts some 100 ns. A strobe after a search step of 0.05 to 0.2 mV sees a lag about a tenth as large or less, so the in-run search read a nearly settled chain and the full search a chain still moving, about 0.1 mV of x apart. The lag would change sign on a path whose tenth trial steps up, which the offset row does not measure.

| Stage output | Step from the ninth to the tenth trial (mV) | Lag at the tenth strobe (mV) | Share |
|---|---|---|---|
| stage 1 | -22.3 | 0.15 | 0.7 % |
| stage 2 | -133 | 1.5 | 1.1 % |
| stage 3 | -264 | 8.5 to 9.5 | 3.2 to 3.6 % |

## 4 Fix

The in-run search now measures only strobes that are each the first after a step of one LSB down, as the tenth trial of a conversion is. After each measured strobe has fallen, 2 ns after the falling edge, flip-flops of the bench take the held decision, and the injection capacitors raise x by one LSB (1.82 mV) together with the search step. 0.5 ns after the next rising edge, where the DAC's own step comes in a conversion, they take the LSB away again, and that cycle's strobe is the one measured. The chain thus settles toward x plus one LSB for about 29 ns and then steps down one LSB about 20 ns before the strobe. The deck prints, beside each search step, the LSB step read at the top plates between 0.2 ns after the rising edge and the strobe: 1.823 mV at the tenth trial and 1.820 to 1.821 mV at every search step of sample 1. The rest of the search, its steps, its span of ±6.35 mV, its checks and its printed figures, is unchanged, and so is the simulated time of 1448 ns. The injection gain in the deck is 0.01334, the value that the nominal run on the extracted core reads, in place of 0.0137 from the schematic. The figure reads x as measured, so the gain only sets the step sizes.

The revised deck was run with nominal devices at every corner by `signoff sim signoff/adc.toml offset --corner ss_cold,ff_hot,ss_hot,tt --samples 0`, and every search bracketed its flip, as the table below gives. At tt the nominal figure moved from -0.077 mV with the former deck to -0.179 mV. The bench's LSB step follows the injection capacitor, whose ratio to the array differs a little by corner, so at ss_cold, ss_hot and ff_hot it is 5 to 6 % off the tenth trial's own step, and the lag it recreates is off by as much, some 6 uV.

| Corner | vos_mv | bracket_mv | Tenth trial's step (mV) | Bench's LSB step (mV) |
|---|---|---|---|---|
| tt | -0.179 | 0.050 | 1.818 | 1.820 |
| ss_cold | -0.211 | 0.048 | 1.835 | 1.744 |
| ss_hot | -0.301 | 0.048 | 1.837 | 1.745 |
| ff_hot | -0.232 | 0.052 | 1.799 | 1.901 |

A variant that played the ninth trial again in a cycle of its own before every measured strobe, at the cost of seven more cycles, read -0.359 mV on sample 1 and took 60.9 s of analysis against 41.9 s for the former deck, each beside one other simulation. The deck keeps the version with no added cycle.

## 5 Comparison on one sample

The in-run search of the revised deck was run by `signoff sim signoff/adc.toml offset --corner tt --samples 2`, and the full search of sample 1 by `make offset_full_search SAMPLES=1 WORKERS=2`, both with the extracted core. The full search replaces the deck's control section and stops at 1010 ns, before the first strobe of the in-run search, so the revision does not change it. It gave the same flip and bracket as the run of section 1, 11 conversions in 6 min 40 s of CPU time, the nominal run that supplies its deck included. The results are given below, with the full search of sample 2 from section 2.

| Sample | Full search (mV) | Former in-run search (mV) | Revised in-run search (mV) | Revised less full (mV) |
|---|---|---|---|---|
| 1 | -0.368, bracket 0.029 | -0.262 | -0.370, bracket 0.050 | -0.002 |
| 2 | -0.183, bracket 0.029 | -0.075 | -0.176, bracket 0.050 | +0.007 |

The two searches agree within 0.01 mV, inside the 0.05 mV asked and inside either bracket. Each sample of the offset row should therefore read about 0.1 mV more negative at tt than in the sign-off run of section 2, as the full search does. The sign-off run has not been repeated on the revised deck.

## 6 CPU time

The revised deck simulates the same 1448 ns with the same step cap, and adds one pulse source and an LSB term to the injection. The former and the revised deck were run on sample 1 side by side, twice, each pair started together on a machine shared with other runs, and ngspice's analysis times are given below.

| Pair | Former deck (s) | Revised deck (s) | Added (s) |
|---|---|---|---|
| 1 | 39.6 | 39.9 | +0.3 |
| 2 | 40.3 | 42.0 | +1.7 |

The revision adds about 1 s a sample, about 1.3 CPU minutes over the offset row's 80 samples, within the spread between repeats of the same deck.

## 7 Revised sequence and decks

The comparator decks now run the revised conversion sequence of the architecture's section 3 (rst2 opens at cycle 0 rising, the sampling instant is at cycle 3 falling) with the routed controller's clock-to-output of 2.58 ns, the real DAC gating cell, device bypass, and a one-cycle full-scale history before the measured conversion. In the offset deck the measured conversion starts from cycle 14 at 72.5 ns and its trials run from 447.5 to 1010 ns. The full search now takes its times from the deck's own parameters. The tenth trial's edge is the start of the measured conversion (`first_start`) plus fifteen cycles (`cycle`), and the input level it bisects is the deck's `trial_level`. It keeps the deck's history, replaces only the input level and the control section, reads x 0.5 ns before the tenth trial's first strobe and the held decision 0.5 ns before the next rising edge, and stops there, at 1072.5 ns, before the in-run search's first measured strobe. The in-run search's injection starts about 1048 ns, after the tenth strobe has fallen, and the SR latch holds the tenth decision until the next strobe, so the injection does not reach the figure.

The two searches were run at tt on commit a84d606 (decks of commit 875ef13), one simulation at a time, with the extracted core. The full search of sample 1 was `make offset_full_search SAMPLES=1 WORKERS=1`. The in-run search was `signoff sim signoff/adc.toml offset --corner tt --samples 2 -j 1`, since `signoff sim` takes `--samples` of 0, or 2 or more, and refuses 1. The step of the full search with no input shift read x of +0.0027 mV at the tenth strobe, as the in-run search's first step did, so both ran the same circuit and seed. The results are given below.

| Sample | Full search (mV) | In-run search (mV) | In-run less full (mV) |
|---|---|---|---|
| 1 | -0.289, bracket 0.029 (-0.304 held high, -0.275 held low) | -0.271, bracket 0.049 (-0.296 held high, -0.247 held low) | +0.018 |
| 2 | not run | -0.218, bracket 0.054 | |

On sample 1 the two searches agree within 0.05 mV, and their brackets overlap from -0.296 to -0.275 mV. That is the comparison on one sample only. The other nineteen samples of the full search were not run on the revised decks. Both figures lie about 0.08 to 0.1 mV less negative than those of section 5 on the former decks (-0.368 and -0.370 mV).

The full search took 11 conversions and 516 s of CPU time in all (user and system, the nominal run that supplies its deck included). The two offset samples took 69.3 and 56.0 s of analysis, 135 s of CPU time with the run of signoff.

## 8 Search of five strobes

Sections 4 and 6 describe the search as it was first revised, on the decks of the former sequence. On the revised decks the bench's flip-flops take the held decision once the strobe has fallen (the controller's delay plus 4 ns after the falling edge, since the strobe now falls with the trigger), and the LSB is taken away at the DAC's own step, the controller's delay plus 1 ns after the rising edge. The search was then cut to five strobes from 0.8 mV down to 0.05 mV, a span of ±1.55 mV around the tenth trial and 1387 ns of simulation, and moved into one include, `bench/offset_search.spice`, that the offset and offset_history decks share (design note on the comparator benches in continuous operation, section 6). The largest distance between the flip and the tenth trial's x over the 80 samples of a whole run had been 0.385 mV.

The five-strobe search read -0.291 mV on sample 1 at tt (bracket 0.050 mV) on commit 35b28f3, against -0.289 mV from the full search of section 7. The two agree within 0.002 mV on that sample.

