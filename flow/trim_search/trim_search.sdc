# ------------------------------------------------------------------------------
# trim_search.sdc : timing constraints of the trim search
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ==============================================================================
# Clock
# ==============================================================================

set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Port environment
# ==============================================================================

set logic_inputs [get_ports {rst_n start load stored_code[*]}]
set fail_input   [get_ports fail]
set outputs      [get_ports {code[*] trim done out_of_range}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $logic_inputs $fail_input]

# The outputs drive the local DAC switch drivers only.
set_load 0.010 $outputs

# ==============================================================================
# Port delays
# ==============================================================================
# Budgets count from the mean clock arrival at the registers once the tree is
# built, and from the clock edge before it.

set outside [at_mean_arrival clk]

# The comparator decides on the rising edge and FAIL settles within 10 ns,
# then holds until the next rising edge. The negative-edge register fail_sample
# captures it, so this is a true half-cycle path (25 ns) with no exception.
# FAIL can start to move right after the rising edge, hence the zero minimum.
set_input_delay {*}$outside -max 10.0 $fail_input
set_input_delay {*}$outside -min  0.0 $fail_input

# Logic inputs come from registers on the same clock elsewhere on the chip.
# 20 % of the period is left to that logic and its routing.
set_input_delay {*}$outside -max [expr {0.2 * $period}] $logic_inputs
set_input_delay {*}$outside -min  0.0 $logic_inputs

# The DAC switch drivers are given 20 % of the period to settle.
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min  0.0 $outputs
