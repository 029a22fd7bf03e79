#!/usr/bin/env tclsh
# Model figures, power and long traffic

set icarus_script run_model.tcl
source [file join [file dirname [info script]] icarus.tcl]

set usage "usage: run_model.tcl PARAMS_FOLDER OUTPUT_FOLDER ?-power PATTERN? ?-events FILE? ?-traffic CYCLES? ?-csv FILE?"
if {[llength $argv] < 2 || [llength $argv] % 2} { fail $usage }
set options [dict create -power "" -events "" -traffic 0 -csv ""]
foreach {name value} [lrange $argv 2 end] {
    if {![dict exists $options $name]} { fail $usage }
    dict set options $name $value
}
lassign $argv params_path output_path
set params [params_folder $params_path]
set output [output_folder $output_path]
set cycles [dict get $options -traffic]
if {![string is integer -strict $cycles] || ($cycles < 100 && $cycles != 0)} {
    fail "cycle count '$cycles' is neither 0 (no long traffic) nor a whole number of at least 100"
}

# figures of single reads and writes
set names {
    clk_to_q_diff_ns energy_read_diff_pj split_diff_mv wl_pulse_diff_ns
    clk_to_q_same_ns energy_read_same_pj split_same_mv wl_pulse_same_ns
    clk_to_q_forced_ns energy_read_forced_pj split_forced_mv wl_pulse_forced_ns
    precharge_saving_pct busy_read_diff_ns busy_read_same_ns busy_write_ns busy_ns
}
set binary [compile figures_tb {model/figures_tb.sv} $params $output]
lassign [simulate figures_tb $binary $output] text cpu
foreach name $names {
    puts "$name = [figure $text $name]"
}

# The minimum cycle at this corner is the longest busy time with a fifth to spare; the datasheet gives the
# largest over the corners.
set cycle_margin 0.2
puts [format "min_cycle_ns = %.4f" [expr {(1.0 + $cycle_margin) * [figure $text busy_ns]}]]
puts [format "figures_cpu_s = %.2f" $cpu]

# power on a whole-macro pattern, or on a given event file
if {[dict get $options -power] ne "" || [dict get $options -events] ne ""} {
    set events [dict get $options -events]
    if {$events eq ""} {
        set events [file join $output [dict get $options -power].events]
        set window [pattern_events [dict get $options -power] $events]
        puts "wrote $events, a window of [format %.3f $window] ns"
    } elseif {![file isfile $events]} {
        fail "no event file $events"
    }
    set binary [compile power_tb {model/power_tb.sv} $params $output]
    lassign [simulate power_tb $binary $output +events=[file normalize $events]] text cpu
    foreach line [split $text \n] {
        if {[string match "power:*" $line]} { puts $line }
    }
    foreach name {model_power_uw model_power_bitline_uw} {
        puts "$name = [figure $text $name]"
    }
    puts [format "power_cpu_s = %.2f" $cpu]
}

# long traffic, energy per read against the share of same-row reads
if {$cycles == 0} {
    puts "no long traffic"
    exit 0
}
set csv [dict get $options -csv]
if {$csv eq ""} { set csv [file join $output energy_same_row.csv] }
set csv [file normalize $csv]
if {[string first "$output/" $csv] != 0 && [string first "$icarus_root/build/" $csv] != 0} {
    fail "the CSV goes under the output folder or build/, not $csv"
}
file mkdir [file dirname $csv]
file delete $csv
set binary [compile traffic_tb {model/traffic_tb.sv} $params $output]
lassign [simulate traffic_tb $binary $output +csv=$csv +cycles=$cycles] text cpu
foreach line [split $text \n] {
    if {[string match "traffic: *MHz*" $line]} { puts $line }
}
foreach name {accesses reads_total reads_same long_traffic_reads_checked long_traffic_flags long_traffic_failures} {
    puts "$name = [figure $text $name]"
}
if {![file isfile $csv]} {
    fail "traffic wrote no $csv"
}
puts "wrote $csv"
puts [format "traffic_cpu_s = %.2f" $cpu]
if {[figure $text long_traffic_failures] != 0} {
    fail "long traffic had [figure $text long_traffic_failures] wrong reads or misuse flags"
}
