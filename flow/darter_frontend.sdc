# Port front end constraints

source /opt/signoff/sdc.tcl

set period 10.0
set host_inputs [get_ports {A[*] D[*] WEN CEN}]
set macro_outputs [get_ports {RS[*] DQ[*] WE BUSY READY}]

# clock
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [concat $host_inputs [get_ports DONE_N]]
set_load 0.005 $macro_outputs

# Count port delays from the mean clock arrival at the registers, which moves with the tree.
set registers [at_mean_arrival CLK]

# host registers, 30 % of the period
set_input_delay {*}$registers -max [expr {0.3 * $period}] $host_inputs
set_input_delay {*}$registers -min 0.0 $host_inputs

# Leave the macro half the period after the outputs settle, because the access that the row select starts
# takes up to 4 ns at ss_cold (its busy time).
set_output_delay {*}$registers -max [expr {0.5 * $period}] $macro_outputs
set_output_delay {*}$registers -min 0.0 $macro_outputs

# The controller releases DONE_N by the end of the access, within half the period, and the recovery check
# against the next edge is kept.
set_input_delay {*}$registers -max [expr {0.5 * $period}] [get_ports DONE_N]
set_input_delay {*}$registers -min 0.0 [get_ports DONE_N]

# DONE_N can only rise after the access that this edge started, so removal against the same edge is no
# real check.
set_false_path -hold -from [get_ports DONE_N]

# DONE_N clears BUSY as the access ends, which the controller times itself, so its clear arc is held to
# no output budget.
set_false_path -from [get_ports DONE_N] -to $macro_outputs
