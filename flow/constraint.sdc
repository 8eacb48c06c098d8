# cupel_ctrl, 500 MHz
# port budgets count from the registers' mean clock arrival
source /opt/signoff/sdc.tcl

current_design cupel_ctrl

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# A DAC bit drives a pin of cupel, a level shifter's input (128 fF), and det_en an
# inverter (2.9 fF), each over about 50 um of route (9 fF).
set_load 0.137 [get_ports {i_mag[*] i_neg q_mag[*] q_neg}]
set_load 0.012 [get_ports det_en]

# Neighbours share this balanced tree a flip-flop and a gate or two away, so each side gets 30 percent of the period and hold sees 0.1 ns of clock to output.
# rst_n is released by the chip's reset synchroniser on this clock, so its recovery and removal are timed like any input.
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
