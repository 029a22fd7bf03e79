#!/usr/bin/env tclsh
# Logic testbench and reset test

set icarus_script logic.tcl
source [file join [file dirname [info script]] icarus.tcl]

# Take the parameters from the argument, or under signoff from the block runs of its corner
if {[llength $argv] == 1} {
    set params_path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)] && [info exists env(SIGNOFF_DIR)]} {
    puts "deriving the model's parameters from block runs at $env(SIGNOFF_CORNER)"
    if {[catch {exec tclsh [file join $icarus_root scripts model_params.tcl] 2>@1} text]} {
        fail "model_params.tcl: $text"
    }
    set params_path [file join $env(SIGNOFF_DIR) params]
} else {
    fail "usage: logic.tcl PARAMS_FOLDER, or run it under signoff"
}
set params [params_folder $params_path]
if {[info exists env(SIGNOFF_DIR)]} {
    set output [output_folder $env(SIGNOFF_DIR)]
} else {
    set output [output_folder [file join $icarus_root build logic]]
}

# self-checking testbench
set binary [compile logic_bench {benches/logic_bench.sv} $params $output]
lassign [simulate logic_bench $binary $output] text cpu
foreach line [split $text \n] {
    if {[string match "logic_bench:*" $line] || [string match "darter_bank:*" $line]} { puts $line }
}
set failures [figure $text failures]
set bench_cpu $cpu

# reset test from unknown registers
set binary [compile logic_reset {benches/logic_reset.sv} $params $output]
lassign [simulate logic_reset $binary $output] text cpu
foreach line [split $text \n] {
    if {[string match "logic_reset:*" $line]} { puts $line }
}
set unknown [figure $text unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts [format "bench_cpu_s = %.2f" $bench_cpu]
puts [format "reset_cpu_s = %.2f" $cpu]
