#!/usr/bin/env tclsh
# Darter-Bank power bench: both ports reading random rows on the whole macro, and the timed model on the
# same pattern. The model's parameters come from the block runs at this corner (model_params.tcl), so its
# power is judged against the very run that gives the read power.

source [file join [file dirname [info script]] model_params.tcl]

# the window comes from the pattern's expectations, and the scorer checks every read of the run
set expect [file join $root build patterns power.expect]
if {[catch {open $expect} in]} { fail "no $expect: run make patterns" }
set window [regexp -all -inline -line {^power \S+ (\S+) (\S+)$} [read $in]]
close $in
if {[llength $window] != 3} { fail "$expect holds no single power window" }
lassign $window - from to
set power [run_deck power benches/power.sp [list [format ".csparam from_s=%sn to_s=%sn" $from $to]]]
lassign [pick $power {power_vdd_uw power_vdda_uw} power] power_vdd power_vdda
if {[catch {exec tclsh [file join $root scripts score.tcl] $expect [file join $folder power_waves.txt]} text]} {
    fail "score.tcl on the power run: $text"
}
puts $text
lassign [pick [figures_of $text] {errors supply_uw} power] power_errors power_uw
if {$power_errors != 0} { fail "the power run has $power_errors errors" }
puts [format "power_vdd_uw = %.4g" $power_vdd]
puts [format "power_vdda_uw = %.4g" $power_vdda]

# the model on the same pattern
if {[catch {exec tclsh [file join $root scripts run_model.tcl] $params_folder [file join $folder model] -power power 2>@1} text]} {
    fail "run_model.tcl: $text"
}
puts $text
lassign [pick [figures_of $text] {model_power_uw model_power_bitline_uw} model] model_power model_bitline
set error [expr {100.0 * ($model_power - $power_uw) / $power_uw}]
puts [format "power_error_signed_pct = %.4g" $error]
puts [format "power_error_pct = %.4g" [expr {abs($error)}]]
puts [format "power_vdda_error_signed_pct = %.4g" [expr {100.0 * ($model_bitline - $power_vdda) / $power_vdda}]]

# the power run's CPU time, which its row judges, and that of the block runs beside it
set blocks 0.0
dict for {name seconds} $cpu {
    if {$name ne "power"} { set blocks [expr {$blocks + $seconds}] }
}
puts [format "block_cpu_s = %.2f" $blocks]
puts [format "cpu_s = %.2f" [dict get $cpu power]]
