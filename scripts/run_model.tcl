#!/usr/bin/env tclsh
# Model figures and long traffic

set icarus_script run_model.tcl
source [file join [file dirname [info script]] icarus.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: run_model.tcl PARAMS_FOLDER OUTPUT_FOLDER ?CYCLES?"
}
lassign $argv params_path output_path cycles
set params [params_folder $params_path]
set output [output_folder $output_path]
if {$cycles eq ""} {
    set cycles 20000
}
if {![string is integer -strict $cycles] || ($cycles < 100 && $cycles != 0)} {
    fail "cycle count '$cycles' is neither 0 (no long traffic) nor a whole number of at least 100"
}

# figures of single reads
set names {
    clk_to_q_diff_ns energy_read_diff_pj split_diff_mv wl_pulse_diff_ns
    clk_to_q_same_ns energy_read_same_pj split_same_mv wl_pulse_same_ns
    clk_to_q_forced_ns energy_read_forced_pj split_forced_mv wl_pulse_forced_ns
    precharge_saving_pct
}
set binary [compile figures_tb {model/figures_tb.sv} $params $output]
lassign [simulate figures_tb $binary $output] text cpu
foreach name $names {
    puts "$name = [figure $text $name]"
}
puts [format "figures_cpu_s = %.2f" $cpu]

# long traffic, energy per read against the same-row fraction
if {$cycles == 0} {
    puts "no long traffic"
    exit 0
}
set csv [file join $output energy_vs_same_row.csv]
file delete $csv
set binary [compile traffic_tb {model/traffic_tb.sv} $params $output]
lassign [simulate traffic_tb $binary $output +csv=$csv +cycles=$cycles] text cpu
foreach line [split $text \n] {
    if {[string match "traffic: same-row fraction*" $line]} { puts $line }
}
foreach name {reads_diff reads_same long_traffic_reads_checked long_traffic_failures} {
    puts "$name = [figure $text $name]"
}
if {![file isfile $csv]} {
    fail "traffic wrote no $csv"
}
puts "wrote $csv"
puts [format "traffic_cpu_s = %.2f" $cpu]
