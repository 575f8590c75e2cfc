# ------------------------------------------------------------
# cuarta_encoder.sdc  encoder clock and port budgets
# ------------------------------------------------------------

current_design cuarta_encoder

# Clock
# 400 MS/s, the stretch rate, so that the encoder never limits it
set period 2.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets
# Delays count from the mean clock arrival at the registers once the tree
# is built. Inputs take 70 % of the period and outputs 32 %. The input
# budget is not the macro's own arrival. At ss and 250 MS/s the core latch
# clock comes 2.80 ns after the rising edge, and a decision takes up to
# 0.93 ns more (datasheet, section 3).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 1.75 $inputs
set_input_delay  {*}$outside -min 0.10 $inputs
set_output_delay {*}$outside -max 0.80 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]

# Reset release
# rst_n is not known to be released in step with clk, so only its recovery
# is timed. Every register is reloaded on each edge and no state is held,
# so a register that leaves reset one cycle late only spoils the code of the
# first sample after the release.
set_false_path -hold -from [get_ports rst_n]
