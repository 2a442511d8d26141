# ============================================================================
# wb_seq.sdc    timing constraints of the sequencer
# ============================================================================

current_design wb_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 1000.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]

# EN, BIAS_OK and GAIN are asynchronous to CLK and enter two-flop
# synchronisers, so they keep only a bound on their wire delay and no hold
# check. The input delay is there for check_setup, and the bound replaces its
# setup check.
set_input_delay  -clock clk 0.0 [get_ports {EN BIAS_OK GAIN[*]}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {EN BIAS_OK GAIN[*]}]
set_false_path -hold -from [get_ports {EN BIAS_OK GAIN[*]}]

# RST_N is released by the hub in step with CLK
set_input_delay  -clock clk -max [expr {0.2 * $period}] [get_ports RST_N]
set_input_delay  -clock clk -min 0.0                    [get_ports RST_N]

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
