# Comparator benches in continuous operation

## 1 Benches

The offset, decision, latch and offset_history benches run the comparator as the converter runs it: the sequence of the architecture's section 3 as revised, the routed controller's clock-to-output between the clock and the DAC's gating, the real `cdac_gating` cell in front of the drivers and input gates, and a full-scale conversion before every measured one. The shared include `bench/phases.spice` holds the controller's stand-in, the gating cell and the wires between blocks, so each deck holds only its conversions, its input and its measurements. The decks and their history are listed below.

| Bench | History before the measured conversion | Measured | Simulated |
|---|---|---|---|
| decision | a whole conversion of +0.95 V before the first case and one of -0.95 V before the mirror case | -0.499 V (trial 8 at -1 mV after +0.5 V) and +0.499 V, each held at trial 8 for two more strobes | 3.26 us |
| latch | a whole conversion of +0.95 V | 0.977 mV with trials at codes 768, 512, 256 and 513 | 1.636 us |
| offset | the last trial of a conversion of +0.95 V, its code 998 held from the start of the run | code 665, ten trials and seven further strobes of the search | 1.512 us |
| offset_history | a whole conversion of +0.95 V, then, in a second run, one of -0.95 V | as offset, in both runs, plus a third run that holds the resets 500 ns longer | 2.45, 2.45 and 1.645 us |

Each full-scale conversion plays the codes that the controller takes for its input: 512, 768, 896, 960, 992, 1008, 1000, 996, 998 and 999, result 998, for +0.95 V, and 512, 256, 128, 64, 32, 16, 24, 28, 26 and 25, result 25, for -0.95 V. The DAC keeps each result through the next conversion's reset and moves to the mid code at cycle 1 rising.

## 2 Controller outputs

The include's controller stand-in is given below. Every output comes from a flip-flop clocked by the sequencer's buffered clock, so its delay follows the clock buffer at each corner.

| Item | Value |
|---|---|
| Levels | behavioural sources of the run's time, one node a quantity (conversion start, position, half cycle, code), each set a quarter cycle before the edge that takes it |
| Flip-flops | XSPICE d_dff clocked on both edges of the buffered clock (a 1 ns pulse from each edge), clk_delay of controller_delay less 0.13 ns |
| Outputs | dac_bridge, 0.2 ns edges, 1 kOhm (a buf_2 port buffer of the routed controller) into 20 fF of route |
| controller_delay | 2.7 ns, the flow's slow end, one `.param` in the include |
| Outputs so driven | reset_phase, track_phase, sample_phase, trigger, bit9 to bit0; strobe_enable rises at the first rising edge and stays high |

The decision bench prints the delay it sees, from the buffered clock to bit 8 at half supply: 2.72 to 2.73 ns at the four corners. The bits reach the gating cell, which drives the forty driver gates and the input gates from the sequencer's sample and sampleb, so no behavioural source stands in for a block of the converter.

## 3 Figures at the corners

The runs below are `signoff sim signoff/adc.toml BENCH --corner CORNER` with nominal devices (`--samples 0` for the benches that take samples), on the commit of this note. The recovery margin is the strobe's time less the last instant, from the DAC step on, at which the latch input had the wrong sign. The results are given below.

| Corner | decision t_ns | Recovery margin, first and mirror case (ns) | latch wrong_decisions | Latch input at the small trials (mV) |
|---|---|---|---|---|
| tt | 20.60 | 7.67, 8.01 | 0 | -237, +273 |
| ss_cold | 23.03 | 14.08, 3.62 | 0 | -190, +462 |
| ss_hot | 22.46 | 6.91, 4.66 | 0 | -135, +367 |
| ff_hot | 19.66 | 7.06, 7.54 | 0 | -152, +149 |

The decision bench at ff_hot with the fast end's controller delay, 1.35 ns (half the slow end, since the flow gives no clock-to-output figure at its fast corner), was run once from the ff_hot deck with that one parameter changed. It printed a delay of 1.37 ns, t_ns of 19.661 ns against 19.662 ns at 2.7 ns, and the same margins within 0.01 ns, since the strobe's trigger passes the same delay as the bits.

The offset and offset_history benches gave the figures below. The stage 1 residue is stage 1's output differential as rst2 opens against the rerun that holds the resets 500 ns longer, over A1. It lives in the offset_history bench, which runs on nominal devices. The offset bench prints, for every sample, an in-run estimate: stage 1's output as rst2 opens against its output 219 ns later, just before rst1 opens, over A1. The estimate also holds the drift of stage 1's output while the input gates turn on, so it reads larger than the rerun's figure.

| Corner | offset vos_mv, short start | offset_history after +0.95 V, after -0.95 V (mV) | difference_mv | Stage 1 residue, rerun (mV) | Stage 1 residue, in-run estimate (mV) |
|---|---|---|---|---|---|
| tt | -0.0809 | -0.0792, -0.0792 | 0.00002 | -0.0006 | -0.0130 |
| ss_cold | OFF_SS_COLD | -0.0657, -0.0659 | 0.0002 | -0.0002 | -0.0107 |
| ss_hot | OFF_SS_HOT | OH_SS_HOT | OH_SS_HOT_D | OH_SS_HOT_R | OH_SS_HOT_I |
| ff_hot | OFF_FF_HOT | OH_FF_HOT | OH_FF_HOT_D | OH_FF_HOT_R | OH_FF_HOT_I |

Both histories took the same decisions at every step of the search at each corner, so their difference is below the search's resolution (a final bracket of about 0.05 mV), and the printed difference is that of the top-plate differentials read at the strobes. The offset bench's short start lies within 0.05 mV of a whole conversion of +0.95 V before the measured one at every corner, as the first two columns give (its figure against offset_history's first).

## 4 CPU time

The analysis times that ngspice printed (`rusage time`) at tt, with other sessions' simulations on the machine, are given below. The old decks are those of commit 5462608, run in the same hour.

| Deck | Old deck (s) | Revised deck (s) | Runs in CI | CPU in all, revised (min) |
|---|---|---|---|---|
| offset, a mismatch sample | OLD_OFF | 74.1 and 75.0 | 80 | OFF_TOTAL |
| decision | OLD_DEC | 118.6 to 137.8 (four corners) | 4, and 4 for the planted fault | 17 |
| latch | OLD_LATCH | 59.7 to 65.6 (four corners) | 4 | 4.2 |
| offset_history | | OH_TIME | 4 | OH_TOTAL |

PROJECTION

## 5 Trades and open items

TRADES
