# Controller port buffers

## 1 Failure

The first routed controller left 0.115 ns of setup slack on track_phase at the slow corner, out of the 3 ns in which each phase output must settle after its clock edge. The run was `flow/run.sh` with the settings of the design note on the controller's flow less BUFFER_PORTS_ARGS and SETUP_SLACK_MARGIN, and with ss_100C_1v60 as the slow library. The row was met, but with nothing to spare for the wires to the sequencer.

## 2 Cause

The flow's `buffer_ports` step puts a buffer on every port, and on sky130hd it picked clkdlybuf4s15_1, a delay cell. The placement log reported 2 input and 25 output buffers of that kind (RSZ-0027 and RSZ-0028 in 3_3_place_gp.log). On track_phase it took 0.61 ns of the path's 2.68 ns, after 0.69 ns of clock tree, 0.71 ns in the register and 0.67 ns in the or2 that joins tracking with reset_phase.

## 3 Fix

`BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2` makes every port buffer a buf_2, and `SETUP_SLACK_MARGIN = 0.2` makes the repair aim past zero. With the same slow library (commit 53e0ca6) the buffer took 0.35 ns and the worst setup slack rose to 0.365 ns. The final settings give 0.2496 ns at the slow cold library, as the flow's design note shows.
