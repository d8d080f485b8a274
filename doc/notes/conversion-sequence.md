# Conversion sequence with the DAC held through the reset

## 1 Failure

In the sequence before this one the controller moved the DAC to the mid code at the rising edge of cycle 14, as rst1, rst2 and rst3 closed, and rst2 opened one cycle later at cycle 15 rising. The top plates jumped by up to 0.78 V at the conversion boundary, stage 1 saturated, and with C12 of 1.2 pF its output settles with a time constant of about 25 ns at ss_cold. When rst2 opened, stage 1's output still carried part of the jump, and C12 stored it as offset. The design review measured the residual offset of one conversion at ss_cold moving by 1.5 mV from one history to another (finding W1), and showed that moving the jump to cycle 14 falling left stage 1 only 1.3 to 1.7 time constants to settle (finding W9). In the same sequence the strobe delay started from the clock, so the controller's clock-to-output, 2.6 to 2.7 ns at the flow's slow end, took time from the preamplifiers (findings W2 and W11).

## 2 Fix

The controller now follows the sequence of the architecture, section 3, as the table below gives. Cycles are 62.5 ns, sixteen a conversion, and the controller changes its outputs on the rising edge unless the table says otherwise.

| Cycle | Controller | Analog blocks |
|---|---|---|
| 14 rising | trial 0's decision into bit 0, dout and valid update, reset_phase rises | rst1, rst2 and rst3 close while the DAC keeps the last code, which moves by 1 LSB at most |
| 15 rising | valid falls | stage 1 settles on the last code with its input shorted |
| 0 rising | reset_phase falls | rst2 opens, 125 ns after the resets closed, and rst3 opens about 6 ns later |
| 0 falling | sample_phase rises | drivers off, then input gates on, while rst1 holds the top plates |
| 1 rising | bits go to the mid code 10_0000_0000 | nothing moves, since the drivers are off |
| 3 falling | track_phase and sample_phase fall | rst1 opens (the sampling instant), then the input gates turn off and the drivers set the MSB code |
| 4 to 13 rising | trigger rises, the decision of the trial before goes into its bit and the next bit is set | each trial strobed Td after the trigger's replica of the gating |
| 4 to 13 falling | trigger falls | strobe falls |

The changes in `rtl/sar_ctrl.sv` are these. The DAC keeps its code at cycle 14 and takes the mid code at cycle 1, after the drivers have turned off. reset_phase falls at cycle 0 instead of 15, and sample_phase is high from cycle 0 falling to cycle 3 falling instead of from cycle 15 falling. The trials take a decision only while a conversion runs, so the first cycle 14 after reset does not load an unknown comp into bit 0 of the reset's mid code. The reset state is still the sampling state, with every reset closed, the input gates on, the drivers off, no trigger and no result, and the first rising edge that the controller counts after reset is cycle 14, as before.

The new output `trigger` is high from the rising edge that begins each trial cycle (4 to 13) to the next falling edge, and low in every other cycle and in reset. It is the exclusive or of two registers. `trigger_rise` toggles at each rising edge that begins a trial, and `trigger_fall` copies it at every falling edge, so each edge of the trigger is launched by a register clocked beside the bits and leaves with their clock-to-output. The sequencer passes it through a replica of one bit's gating and starts the strobe delay from there, so that the controller's clock-to-output and the gating's delay cancel. Since the trigger is low outside the trials, the latch is strobed only in cycles 4 to 13.

The d_cosim wrapper `rtl/sar_ctrl_cosim.sv` has one more output bit, with the trigger at out[21] between strobe_enable and the bits. In `spice/sar_adc.spice` the trigger runs from the output bridge through `sar_core` to the sequencer in the port order of the architecture, section 2, and the d_cosim delay is the routed controller's clock-to-output at the flow's slow end, 2.58 ns (the design note on the controller's clock-to-output). The flow constrains the trigger as the other analog outputs, within 3 ns of either edge.

## 3 Benches

The controller's Icarus benches follow the new sequence. The conversion bench counts each conversion from cycle 0 rising to the end of cycle 15, with its result in cycle 14, and checks the items in the table below besides the codes, as the design note on the controller's benches describes.

| Check | Now |
|---|---|
| levels | rst2 and rst3 closed in cycles 14 and 15, rst1 from cycle 14 to cycle 3 falling, input gates on from cycle 0 falling to cycle 3 falling, trigger high in the first half of cycles 4 to 13 alone, from the first falling edge after reset on |
| release order | rst2 opens within 2 ns of cycle 0 rising and rst3 3 to 9 ns after it, the drivers turn off within 2 ns of cycle 0 falling and only after rst2 and rst3 have opened |
| DAC code | the trials in cycles 4 to 13, the result kept in cycles 14, 15 and 0, the mid code in cycles 1 to 3 |
| DAC code changes | with the drivers on only within 1 ns of the rising edges of cycles 5 to 14 (at cycle 14 in bit 0 alone), and with the drivers off only at cycle 1 rising |
| trigger timing | rises within 1 ns of the rising edge of a trial cycle and falls within 1 ns of its falling edge, never unknown |
| strobe | every trial strobed 1 ns before its falling edge, no strobe in cycles 14 to 3 |
| back-to-back inputs | a fourth timing, 1 ns after rst2 of the input's own conversion opens, while the offsets are stored with the input gates off |
| reset state | every 10 ns while rst_n is low, all three resets closed, input gates on, drivers off, and trigger, strobe and valid low |

The reset test reads the trigger of the controller alone and that of the model, 19 outputs in all. The real-number model takes its strobe from the trigger (it rises Td after the trigger and falls with it), and its bottom plates start tracking from the references of the last code, so that each side's plates start from the mean level that the last code drives. With one time constant a side, that mean is exact. A test in `tests/test_model.py` holds this with slow input gates, whose codes keep a known part of the previous result.

The planted fault `tests/faults/trial_bit_off_by_one.patch` was made again on the new controller, with the same slip.

## 4 Results

The figures below come from the runs named in each row, on the controller and decks that this note describes. The column before gives the figures of the whole run on commit 0baf890 for the previous sequence, and the planted fault's count from the design note on the controller's benches.

| Run | Figure | Before | Now |
|---|---|---|---|
| `make logic` | failures, unknown_outputs | 0, 0 | 0, 0 |
| copy with the planted fault, `signoff sim signoff/adc.toml logic --corner tt` | failures (logic_bench missed, logic_reset met) | 1110 | 1360 |
| `signoff sim signoff/adc.toml convert --corner tt` | codes of the six inputs | 25, 220, 414, 609, 803, 998 | 25, 220, 414, 609, 803, 998 |
| same run | err_lsb, gain_error_lsb, power_mw | 0.4, 0.21, 0.563 | 0.4, 0.2105, 0.55651 |
| same run | analysis time | 158 s | 149 s |
| `signoff sim signoff/adc.toml droop --corner tt` | code_drooped, code_steady, shift_lsb | shift_lsb 0 | 614, 614, 0 |
| same run | analysis time | 66 s | 48.7 s |
| `signoff sim signoff/adc.toml model --corner tt` | sndr_db, agree_lsb | 61.25, 0 | 61.277, 0 |
| same run | cpu_s | 234 | 231.9 |
| `signoff sim signoff/adc.toml flow --corner tt` | violations, setup_slack_ns, hold_slack_ns | 0, 0.2496, 0.2420 | 0, 0.2189, 0.2446 |
| `make flow` under `/usr/bin/time` | the same figures, cells and taps, cell area, CPU time | 187 and 46, 1823 um², 166 s | 201 and 48, 1932 um², 115 s |

The power falls since the latch is no longer strobed in the six cycles outside the trials. The model run's block runs use the comparator's offset and noise decks of the new sequence, with a whole full-scale conversion before the measured one, and their figures vos_mv, vos_raw_mv, a1, a2 and a3 printed as before (vos_mv -0.081 mV with nominal devices). An earlier run on the comparator decks of the previous sequence gave 61.269 dB and agreement 0.

Each copy below holds one slip and was run by `bash bench/logic.sh` outside the project, to show that the new checks see it.

| Copy | failures | unknown_outputs |
|---|---|---|
| the DAC jumps to the mid code at cycle 14 rising, as before | 404 | 0 |
| rst2 opens at cycle 15 rising, as before | 185 | 0 |
| the input gates turn on at cycle 15 falling, as before | 243 | 0 |
| the mid code at cycle 0 rising, with the drivers still on | 172 | 0 |
| the trigger also in cycle 3 | 304 | 0 |
| the trigger without its falling-edge copy | 2309 | 0 |
| `trigger_fall` without its reset | 11 | 2 |
| `trigger_rise` reset to 1, so the trigger is high in reset | 11 | 0 |
| sample_phase reset to 0, so the reset state is not the sampling state | 10 | 0 |
| the model's rst3 opening 40 ns after rst2, after the drivers turn off | 181 | 0 |

## 5 Droop bench

The droop bench's input falls by 100 mV differential across the offset-storage edges of the first conversion. Those edges now follow cycle 0 rising at 260 ns, late by the clock buffer, the controller's clock-to-output and the sequencer, so the droop runs from 260.5 ns to 273.5 ns. At tt rst2 opened at 263.82 ns and rst3 at 269.56 ns, inside it. A run at ss_cold outside the row (`signoff sim signoff/adc.toml droop --corner ss_cold`) gave 264.05 ns and 270.86 ns, 2.6 ns inside the droop's end, and the same codes, 614 and 614. The deck measures both edges and prints no shift_lsb, which fails the row, unless the droop spans them.
