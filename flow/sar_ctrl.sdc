# =============================================================================
# sar_ctrl.sdc  timing constraints of the conversion controller
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# The 16 MHz clock comes from the sequencer's clkbuf_4, which also clocks the
# strobe delay, so port times below count from the same edge.
set period 62.5
set half   [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Decision from the sequencer
# -----------------------------------------------------------------------------
# comp changes when the SR latch takes a decision: at the earliest strobe
# (Td of 16.3 ns at the fast low-supply crossing) and at the latest by the
# decision row's 30 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports comp]
set_input_delay -clock clk -max 30.0 [get_ports comp]
set_input_delay -clock clk -min 15.0 [get_ports comp]

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# rst_n comes from the system, taken as a register on the same clock.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0                    [get_ports rst_n]

# -----------------------------------------------------------------------------
# Phases, strobe trigger and DAC code to the analog blocks
# -----------------------------------------------------------------------------
# Each must settle within 3 ns of the edge that launches it: the DAC settles
# in 3 ns and the preamplifiers recover in 10 ns, inside the shortest Td of
# 16 ns. An output delay on each edge makes the next edge of either kind the
# capture, so a rising-edge output is held to 3 ns by the falling edge and a
# falling-edge one by the rising edge. The trigger has both kinds of edge.
set analog_budget  3.0
set analog_outputs [get_ports {reset_phase track_phase sample_phase strobe_enable trigger bits[*]}]

set_load 0.025 $analog_outputs
set_output_delay -clock clk -max [expr {$half - $analog_budget}] $analog_outputs
set_output_delay -clock clk -max [expr {$half - $analog_budget}] -clock_fall -add_delay $analog_outputs
set_output_delay -clock clk -min 0.0 -add_delay $analog_outputs
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $analog_outputs

# -----------------------------------------------------------------------------
# Result to the system
# -----------------------------------------------------------------------------
set result_outputs [get_ports {dout[*] valid}]

set_load 0.025 $result_outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $result_outputs
set_output_delay -clock clk -min 0.0 -add_delay $result_outputs
