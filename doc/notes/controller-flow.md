# Controller through the stock flow

## 1 Flow

The conversion controller `sar_ctrl` is synthesised, placed and routed by the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on the sky130hd platform with the sky130_fd_sc_hd cells. `flow/run.sh` runs the flow's Makefile from `build/flow` with `WORK_HOME` there and one core, so nothing is written into the source tree or under `/opt`. It then reads the reports of the final routed design and prints three figures. It exits 1 with no figure when a step of the flow fails or a report is missing or garbled. `make flow` and the command bench `flow` of the converter's configuration both run it. The flow's `make lvs` fails as installed and is not used.

The settings in `flow/config.mk` are given below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | timing repaired and reported at both ends at once |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib | the slowest of the slow ends for this design (section 4) |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_100C_1v95.lib | the converter's fast corner is hot (section 4) |
| CORE_UTILIZATION | 40 % | stock value of the platform's example |
| PLACE_DENSITY | 0.60 | platform default |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_2 | the stock port buffer is a delay cell (the design note on the controller's port buffers) |
| SETUP_SLACK_MARGIN | 0.2 ns | repair aims past zero, since the phases' budget is only 3 ns |
| HOLD_SLACK_MARGIN | 0.1 ns | the same at the fast corner |
| POST_FINAL_REPORT_TCL | flow/final_report.tcl | slack of each corner and the antenna check, after the extracted parasitics are read |

## 2 Constraints

The SDC `flow/sar_ctrl.sdc` sets a 62.5 ns clock (16 MHz) with 0.2 ns of setup and 0.05 ns of hold uncertainty, and a 5 % derate on every cell and net (`set_timing_derate -early 0.95`, `-late 1.05`). The ports are constrained as the analog blocks see them, as the table below gives.

| Port | Delay from its clock edge | Reason |
|---|---|---|
| clk | driven by a clkbuf_4 | the sequencer's clock buffer, which also clocks the strobe delay |
| comp (in) | 15 ns to 30 ns after rising | the hold latch changes at the strobe, Td of 17.9 ns at the earliest corner or crossing, and by the decision row's 30 ns at the latest |
| rst_n (in) | 0 to 12.5 ns after rising | taken as a register on the same clock in the system |
| reset_phase, track_phase, sample_phase, strobe_enable, trigger, bits (out) | settled within 3 ns of the launching edge, rising or falling | the DAC settles in 3 ns and the preamplifiers recover in 10 ns inside the shortest Td of 16 ns (architecture section 4) |
| dout, valid (out) | within 50 ns of rising (12.5 ns output delay) | to the system, a fifth of the period |

Each analog output has an output delay of 28.25 ns on both clock edges. The next edge of either kind is then the capture, so an output launched on the rising edge is held to 3 ns by the falling edge, and one launched on the falling edge (sample_phase, the trigger's falling edge, and track_phase through its falling-edge register) by the rising edge. Every output carries 25 fF. The final report also writes the slow corner's worst path to each analog output into `6_clock_to_output.rpt`, from which the converter's benches take the controller's delay (the design note on the controller's clock-to-output).

## 3 Results

The figures below come from `signoff sim signoff/adc.toml flow --corner tt` on commit 42bc60b, which repeated those of commit d5f62ac to the last digit. The slacks are OpenSTA's worst slack of each corner (`sta::worst_slack -corner`) in the flow's final report, after the flow's own extraction (6_final.spef) of the routed design, with the SDC's derate. They hold every check, setup and recovery as well as hold and removal. The violations are the detailed router's last DRC report (5_route_drc.rpt) plus the nets that `check_antennas` flags on the final design.

| Figure | slow (ss, -40 C, 1.60 V) | fast (ff, 100 C, 1.95 V) | Figure printed |
|---|---|---|---|
| setup slack (ns) | 0.2496 | 2.0401 | setup_slack_ns = 0.2496 |
| hold slack (ns) | 0.8643 | 0.2420 | hold_slack_ns = 0.242 |
| routing DRC and antenna violations | | | violations = 0 |

The worst setup path is track_phase, launched by the falling-edge register `tracking` through an or2 with reset_phase and the port buffer: 2.58 ns against 2.80 ns (the 3 ns budget less the uncertainty). reset_phase and bits[9] follow at 0.31 and 0.32 ns. The worst hold path is dout[0] through its own enable at the fast corner.

The routed controller is given below, from the final report's metrics.

| Quantity | Value |
|---|---|
| cells | 233, of which 46 taps, 30 registers, 108 logic gates, 34 repair buffers, 6 clock buffers, 4 clock inverters, 5 inverters |
| cell area | 1823 um², taps included, fill excluded |
| core area | 3442 um² (utilisation 53 %) |
| die | 62.9 um by 62.9 um (3961 um²) |
| CPU time | 155.3 s user and 10.7 s system, 2.8 CPU minutes, against the plan's 10 |

The CPU time is that of the whole command under `/usr/bin/time`, while other simulations shared the machine. On commit d5f62ac it took 166.4 s user and 11.6 s system, and with the first corner choice 103.8 s user and 11.3 s system. The layout figure `doc/controller_layout.png` is made from the final GDS by `doc/controller_layout.py`.

## 4 Corners

The kit's libraries bound the converter's corners at 1.60 V (slow, under 1.7 V) and 1.95 V (fast, over 1.9 V), each at -40 C and 100 C. The routed design of section 3 was also timed at all four ends in a separate OpenSTA session (6_final.odb, 6_final.sdc and 6_final.spef, clocks propagated), which is not part of the bench. The figures are given below.

| End | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss, 100 C, 1.60 V | 0.5181 | 0.8457 |
| ss, -40 C, 1.60 V (flow's slow) | 0.2231 | 0.8732 |
| ff, 100 C, 1.95 V (flow's fast) | 2.0323 | 0.2449 |
| ff, -40 C, 1.95 V | 2.0433 | 0.2279 |

This session reads 26 ps less setup slack at the slow corner than the flow's own report (0.2231 against 0.2496 ns); every figure is positive. At the slow end the cold library is the slower, as the design note on the flow's corners describes. At the fast end the two differ by 17 ps in hold, and on the first routed result the hot one was the worse (0.1000 against 0.1123 ns), so the hot library stands.

## 5 Open items

The converter's configuration is of kind models, so signoff does not time the routed controller itself, and the figures are the flow's, from the reports named above. The supplies of the libraries lie outside the converter's corners, so the slacks are bounds. The clock's insertion delay into the controller (0.58 to 0.65 ns at the slow corner) counts in the 3 ns budget, but the delay of the wires from the controller to the sequencer does not, since the analog blocks are not placed with it.
