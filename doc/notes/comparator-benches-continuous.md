# Comparator benches in continuous operation

## 1 Benches

The offset, decision, latch and offset_history benches run the comparator as the converter runs it: the sequence of the architecture's section 3 as revised, the routed controller's clock-to-output between the clock and the DAC's gating, the real `cdac_gating` cell in front of the drivers and input gates, and a full-scale conversion before every measured one. The shared include `bench/phases.spice` holds the controller's stand-in, the gating cell and the wires between blocks, so each deck holds only its conversions, its input and its measurements. The decks and their history are listed below.

| Bench | History before the measured conversion | Measured | Simulated |
|---|---|---|---|
| decision | a whole conversion of +0.95 V before the first case and one of -0.95 V before the mirror case | -0.499 V (trial 8 at -1 mV after +0.5 V) and +0.499 V, each held at trial 8 for two more strobes | 3.26 us |
| latch | a whole conversion of +0.95 V | 0.977 mV with trials at codes 768, 512, 256 and 513 | 1.636 us |
| offset | the last trial of a conversion of +0.95 V, its code 998 held from the start of the run | code 665, ten trials and five further strobes of the search | 1.387 us |
| offset_history | a whole conversion of +0.95 V, then, in a second run, one of -0.95 V | as offset, in both runs, plus a third run that holds the resets 500 ns longer | 2.325, 2.325 and 1.645 us |

Each full-scale conversion plays the codes that the controller takes for its input: 512, 768, 896, 960, 992, 1008, 1000, 996, 998 and 999, result 998, for +0.95 V, and 512, 256, 128, 64, 32, 16, 24, 28, 26 and 25, result 25, for -0.95 V. The DAC keeps each result through the next conversion's reset and moves to the mid code at cycle 1 rising.

## 2 Controller outputs

The include's controller stand-in is given below. Every output comes from a flip-flop clocked by the sequencer's buffered clock, so its delay follows the clock buffer at each corner.

| Item | Value |
|---|---|
| Levels | behavioural sources of the run's time, one node a quantity (conversion start, position, half cycle, code), each set a quarter cycle before the edge that takes it |
| Flip-flops | XSPICE d_dff clocked on both edges of the buffered clock (a 1 ns pulse from each edge), clk_delay of controller_delay less 0.13 ns |
| Outputs | dac_bridge, 0.2 ns edges, 1 kOhm (a buf_2 port buffer of the routed controller) into 20 fF of route |
| controller_delay | 2.7 ns in the runs of sections 3 and 4, and 2.58 ns since, the worst output of the flow's own report at its slow end (design note on the controller's clock-to-output), one `.param` in the include |
| Outputs so driven | reset_phase, track_phase, sample_phase, trigger, bit9 to bit0; strobe_enable rises at the first rising edge and stays high |

The decision bench prints the delay it sees, from the buffered clock to bit 8 at half supply: 2.72 to 2.73 ns at the four corners. The bits reach the gating cell, which drives the forty driver gates and the input gates from the sequencer's sample and sampleb, so no behavioural source stands in for a block of the converter.

## 3 Figures at the corners

The runs below are `signoff sim signoff/adc.toml BENCH --corner CORNER` with nominal devices (`--samples 0` for the benches that take samples), on the commit of this note. The recovery margin is the strobe's time less the last instant, from the DAC step on, at which the latch input had the wrong sign. The results are given below.

| Corner | decision t_ns | Recovery margin, first and mirror case (ns) | latch wrong_decisions | Latch input at the small trials (mV) |
|---|---|---|---|---|
| tt | 20.60 | 7.62, 8.06 | 0 | -237, +273 |
| ss_cold | 23.03 | 14.08, 3.62 | 0 | -195, +462 |
| ss_hot | 22.46 | 6.79, 4.67 | 0 | -135, +366 |
| ff_hot | 19.66 | 6.96, 7.55 | 0 | -152, +149 |

The decision bench at ff_hot with the fast end's controller delay, 1.35 ns (half the slow end, since the flow gives no clock-to-output figure at its fast corner), was run once from the ff_hot deck with that one parameter changed. It printed a delay of 1.37 ns, t_ns of 19.661 ns against 19.663 ns at 2.7 ns, and recovery margins of 7.06 and 7.52 ns against 6.96 and 7.55 ns, since the strobe's trigger passes the same delay as the bits.

The offset and offset_history benches gave the figures below. The stage 1 residue is stage 1's output differential as rst2 opens against the rerun that holds the resets 500 ns longer, over A1. It lives in the offset_history bench, which runs on nominal devices. The offset bench prints, for every sample, an in-run estimate: stage 1's output as rst2 opens against its output 219 ns later, just before rst1 opens, over A1. The estimate also holds the drift of stage 1's output while the input gates turn on, so it reads larger than the rerun's figure.

| Corner | offset vos_mv, short start | offset_history after +0.95 V, after -0.95 V (mV) | difference_mv | Stage 1 residue, rerun (mV) | Stage 1 residue, in-run estimate, offset and offset_history (mV) |
|---|---|---|---|---|---|
| tt | -0.0794 | -0.0793, -0.0792 | 0.00002 | 0.0011 | -0.0132, -0.0128 |
| ss_cold | -0.0661 | -0.0657, -0.0659 | 0.0002 | 0.0003 | -0.0111, -0.0113 |
| ss_hot | -0.0604 | -0.0598, -0.0599 | 0.0001 | 0.0003 | -0.0178, -0.0175 |
| ff_hot | -0.1271 | -0.1271, -0.1270 | 0.00006 | -0.0004 | -0.0168, -0.0179 |

Both histories took the same decisions at every step of the search at each corner, so their difference is below the search's resolution (a final bracket of about 0.05 mV), and the printed difference is that of the top-plate differentials read at the strobes. The offset bench's short start lies within 0.05 mV of a whole conversion of +0.95 V before the measured one at every corner, as the first two columns give (its figure against offset_history's first, 0.0006 mV apart at most). At ff_hot the nominal residual offset is now -0.127 mV, against -1.275 mV on the first conversion after power-up in the earlier benches, whose top plates lost charge above the supply after the jump to the mid code.

## 4 CPU time

The user CPU times of the runs of section 3 (`/usr/bin/time`, one ngspice thread a run, two runs at a time while other sessions ran their own simulations) are given below against the decks of commit 5462608, run on the same machine in the same hour. The revised decks' cost comes from the gating cell's 172 transistors in every step, which raise the cost of a time point by about 43 % (5.33 against 3.73 ms at tt), and from about 575 time points a cycle on average against about 510 (13899 against 11836 points in the runs of sample 1), since the controller's edges and the strobe's fall now follow the clock's edges by 2.7 ns instead of coinciding with them.

| Deck | Old deck (s) | Revised deck (s) | Simulated (us) | Runs in CI |
|---|---|---|---|---|
| offset, a mismatch sample at tt | 45 | 78 | 1.512 | 80 |
| offset, nominal, four corners | | 70 to 76 | 1.512 | |
| decision, four corners | 25 at tt | 126 to 134 | 3.26 | 4, and 4 for the planted fault |
| latch, four corners | 16 at tt | 62 to 76 | 1.636 | 4 |
| offset_history, four corners | | 252 to 281 | 6.55 in three runs | 4 |

The whole of CI took 109 to 134 CPU minutes on commits 0baf890 and bc51bb4, with the offset samples at 43 to 53 s each. Scaled by the ratios above, the revised decks add the amounts below.

| Item | Added (CPU minutes) |
|---|---|
| offset, 80 samples at 1.73 times | 42 to 52 |
| decision, four corners | 7 to 9 |
| decision again under the planted fault | 7 to 9 |
| latch, four corners | 3 to 4 |
| offset_history, four corners (new) | 18 to 22 |
| the offset and latch tests of the project (four offset runs, two latch runs) | 4 to 5 |
| the converter's benches, 22 more transistors in the sequencer | about 2 |
| Total | 83 to 102 |

The projection is therefore about 192 to 236 CPU minutes, against the limit of 150. The slow figure scales every item by the quarter that the second whole run lost to the machine's load.

## 5 Trades and open items

The projection of this section exceeded the limit, and the trades named here that do not touch a figure's standing did not close it. Device bypass, the planted fault moved to the latch row and the search of five strobes of section 6 followed (design note on the CPU time of the revised benches), and the whole run's CPU time is in the README. The offset bench's history before the measured conversion is already one cycle (62.5 ns, 4 % of the run). The print step of 10 ns does not bind the time step, which the 1 ns cap sets for the figures' accuracy (the design note on the comparator benches, section 4). The offset bench saves 13 vectors, which were not cut, and their cost was not measured. The eighty gated offset samples alone take about 100 to 123 CPU minutes. The remaining choices change a figure or a limit and are not made here: fewer offset samples in CI, a cheaper drawing of the gating cell, the offset search that the full search's comparison may replace, or a higher CPU limit. offset_history's third run could start from the offset bench's short history instead of a whole conversion, which would save about 2.5 CPU minutes in all.

Both histories of offset_history take the same decisions at every corner, so its figure is the difference of the top-plate differentials read at the strobes, while the search resolves the flip only to its final bracket of about 0.05 mV. The stage 1 residue defined by the rerun is 10 to 60 times smaller than the in-run estimate on nominal devices, so there the estimate bounds it. Whether it does under mismatch was not checked. The scripts of the full offset search and the tracking ramp have since been changed to take their times from the decks' own parameters (design note on the full offset search, section 7).

## 6 Offset search of five strobes

The in-run offset search now starts at 0.8 mV and halves to 0.05 mV, so it measures five strobes after the tenth trial in place of seven and each run simulates two cycles (125 ns) less. Over the 80 samples of a whole sign-off run, the largest distance between the flip and the tenth trial's top-plate differential x was 0.385 mV. The search spans ±1.55 mV around the tenth trial, four times that distance, and closes on the same final bracket of about 0.05 mV. A flip outside the span leaves every step held on one side, and the deck's checks then print no figure, so such a sample fails the offset row rather than passing it.

The search's sources (the injection capacitors, the bench's flip-flops, the step ramps and the LSB source) are one include, `bench/offset_search.spice`, which each deck reads after setting the rising edge at which its search starts. The offset_history bench therefore takes the offset bench's first-strobe search (design note on the full offset search, section 4) in place of its former repeated strobes with no LSB step, and the injection gain of 0.01334 read on the extracted core in place of 0.0137. The control sections stay in their decks, since the tests and the full search's script run or replace the offset deck's control section on its own, but both read and print the same quantities at each strobe. The simulated time of each run is given below.

| Deck | Run | Former (ns) | Now (ns) |
|---|---|---|---|
| offset | one sample | 1512 | 1387 |
| offset_history | after +0.95 V | 2450 | 2325 |
| offset_history | after -0.95 V | 2450 | 2325 |
| offset_history | rerun with the resets held 500 ns longer | 1645 | 1645 |

The rerun reads stage 1's output only as rst2 opens, at 1638.7 ns, and already stops 6 ns later, about 340 ns before the search's first event. It keeps the whole conversion of +0.95 V in front of it, since its figure is that history's settled output.

The figures below come from `signoff sim signoff/adc.toml offset --corner tt --samples 2` and `signoff sim signoff/adc.toml offset_history --corner tt,ss_cold`, run with the extracted core on the former decks of commit 188f0ac and on the decks of this section's commit.

| Figure | Former decks | These decks |
|---|---|---|
| offset, sample 1, vos_mv (bracket_mv) | -0.271 (0.049) | -0.291 (0.050) |
| offset, sample 2, vos_mv (bracket_mv) | -0.218 (0.054) | -0.210 (0.052) |
| offset, stage1_residue_mv, samples 1 and 2 | -0.0143, +0.0106 | -0.0150, +0.0105 |
| offset_history at tt, after +0.95 V and after -0.95 V (mV) | -0.112, -0.079 | -0.176, -0.171 |
| offset_history at tt, difference_mv | 0.033 | 0.005 |
| offset_history at tt, stage1_residue_mv and in-run estimate | -0.0002, -0.0135 | +0.0001, -0.0125 |
| offset_history at ss_cold, after +0.95 V and after -0.95 V (mV) | -0.063, -0.077 | -0.167, -0.202 |
| offset_history at ss_cold, difference_mv | 0.014 | 0.035 |
| offset_history at ss_cold, stage1_residue_mv and in-run estimate | -0.0009, -0.0126 | +0.0017, -0.0118 |

The offset bench's brackets before and after overlap, from -0.296 to -0.266 mV for sample 1 and from -0.236 to -0.191 mV for sample 2, so the two searches agree within their resolution. offset_history's figures moved about 0.06 to 0.13 mV more negative, as the offset bench's did when it took the first-strobe search. Its difference stays within the final bracket. At ss_cold the two histories' brackets overlap from -0.191 to -0.179 mV, so one flip inside that overlap fits the decisions of both searches. Up to the search's first event the two forms differ only in the stop time and in sources whose terms are zero until then, yet x at the ninth and tenth trials of the offset bench moved by 4 to 14 uV and stage 1's residues by under 3 uV at the input. These differences are the simulator's, from a different sequence of time steps on a changed netlist at a reltol of 1e-4, and lie well inside the search's bracket.

The CPU times below are ngspice's analysis times, from the former and the new deck run side by side as a pair on the same run folders, while other sessions ran their own simulations.

| Run | Former deck (s) | New deck (s) | Saved (s) |
|---|---|---|---|
| offset, sample 1 at tt, first pair | 62.0 | 57.3 | 4.7 |
| offset, sample 1 at tt, second pair | 55.8 | 49.6 | 6.1 |
| offset_history at tt, three runs | 78.9, 75.2 and 35.1 (189.2) | 74.9, 69.6 and 35.5 (180.1) | 9.1 |

The runs behind the figures above agree with the pairs. offset_history took 216.4 s at tt and 224.3 s at ss_cold in the former deck (its run folders of the table above, rerun with the analysis time printed after each run) against 198.7 and 206.9 s in the new one. Over CI the shorter search saves about 6 to 8 CPU minutes on the offset row's 80 samples and about 1 CPU minute on offset_history at four corners. The figures of section 3 came from decks before the first-strobe search and have not been repeated at every corner on these.
