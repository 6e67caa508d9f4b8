# sca_ctrl: one clock of 40 MHz at vddl; ports budgeted at 20 % of the period
current_design sca_ctrl

set clk_period 25.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# driven by a buffer of drive 4; the outputs feed the select level shifters and their wiring
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# inputs (run, trig, lat, rd_en and the reset's release) come from logic on the same clock
set_input_delay -clock clk -max $io_budget $inputs
# the driving logic holds each input at least 1 ns after the edge
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max $io_budget $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_max_fanout 8 [current_design]
