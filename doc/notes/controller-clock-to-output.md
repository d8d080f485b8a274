# Controller clock-to-output in the converter

## 1 Figure

The converter's transistor benches run the controller through d_cosim, and its outputs reach the analog blocks with the routed controller's clock-to-output at the slow end of the flow. The figure is 2.58 ns. It comes from the run `signoff sim signoff/adc.toml flow --corner tt` on the controller with the strobe trigger (the design note on the conversion sequence), which met the flow's rows with 0 violations, 0.2189 ns of setup slack and 0.2446 ns of hold slack.

The flow's final report writes the slow corner's worst path to each analog output into `6_clock_to_output.rpt` (`flow/final_report.tcl`, OpenSTA's `report_checks -path_delay max -scenes slow`). The slow corner is the ss_n40C_1v60 library with the SDC's 5 % derate and the routed wires of the flow's own extraction. Each figure below counts from the clock edge at the controller's clk port, which a clkbuf_4 drives, as the sequencer's clock buffer does in the converter. The controller's own clock tree is inside it, 0.65 ns to the rising-edge registers and 0.74 to 0.83 ns to the falling-edge ones.

| Output | Launched by | Clock-to-output (ns) |
|---|---|---|
| track_phase | falling edge, register `tracking`, or2 with reset_phase, buf_6 | 2.58 |
| bits[9] | rising edge, register with set (dfstp_1), buf_4 | 2.46 |
| reset_phase | rising edge | 2.46 |
| sample_phase | falling edge | 2.45 |
| trigger, rising | rising edge, register `trigger_rise`, xor2, buf_2 | 2.29 |
| trigger, falling | falling edge, register `trigger_fall`, xor2, buf_2 | 2.35 |
| bits[8] to bits[0] | rising edge | 1.82 to 1.93 |
| strobe_enable | rising edge | 1.76 |

The worst, track_phase at 2.58 ns, is the delay that the top level gives every output. The controller before the trigger gave the same 2.58 ns on the same path (the design note on the controller's flow). The 2.68 ns that the architecture quotes was that path in the first routed controller, whose port buffers were delay cells (the design note on the controller's port buffers).

## 2 Where it is applied

`spice/sar_adc.spice` sets the delay as the `delay` of the d_cosim model, 2.58 ns. d_cosim schedules each output change that long after the co-simulation time of the clock edge that caused it, so every output, the trigger included, leaves with the same delay. The input bridge stays at 10 ps, so the controller still takes comp at the clock edge, as its registers do. The output bridges have no delay parameter, only their 0.2 ns ramps, which put the 50 % point 0.1 ns later still. Putting the delay into the input bridge instead would also have moved the instant at which comp is taken, which the routed controller does not do.

## 3 Check in the converter

A copy of the convert deck that saves the sequencer's nodes was run once at tt through signoff (outside the project, under build/). It gave the edges below for the second conversion, each against the buffered clock crossing half supply.

| Edge | Delay after the clock edge (ns) |
|---|---|
| trigger rising, cycles 4 to 13 | 2.74 to 2.76 |
| bit 8 changing, cycles 5 and 6 | 2.76 |
| strobe rising, cycles 4 to 13 | 22.30 to 23.37 |
| strobe falling, after the falling edge | 3.98 |
| rst1 closing, cycle 14 rising | 3.50 |
| rst2 opening, cycle 0 rising | 3.05 |
| rst3 opening, cycle 0 rising | 9.30 |
| sample rising, after cycle 0 falling | 4.20 |

The controller's outputs therefore reach the analog blocks 2.58 ns after the clock plus about 0.17 ns in the bridges' thresholds and ramps. In the converter the trigger and the bits leave together, which the routed controller does only to within 0.5 ns (section 1), and the latch was strobed in the ten trial cycles alone.

## 4 Open points

One delay serves every output. The bits other than bit 9 leave 0.65 to 0.76 ns earlier in the routed controller than in the benches, and the trigger 0.29 ns earlier than track_phase. The rising trigger leaves 0.17 ns before bits[9], whose register has a set and is the slowest of the bits, so the strobe of a trial whose bit 9 changes comes 0.17 ns less after that bit's DAC edge than the replica's cancellation assumes. The delay of the wires from the controller to the sequencer and the DAC gating is not in the figure, since the analog blocks are not placed with the controller.
