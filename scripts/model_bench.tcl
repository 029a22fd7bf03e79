#!/usr/bin/env tclsh
# Darter-Bank model bench

source [file join [file dirname [info script]] model_params.tcl]

# One different-row read of the whole macro, at typical only: the reference of the model's access time
if {$corner eq "tt"} {
    set steps [run_deck reference benches/model_reference.sp {}]
    set names {step_clk_ready_ns step_ready_wl_ns step_wl_twl_ns step_twl_trip_ns step_trip_se_ns step_trip_wl_ns step_v_trip_v}
    foreach name $names value [pick $steps $names reference] { puts [format "ref_%s = %.4g" $name $value] }
    set expect [file join $root build patterns reference.expect]
    if {![file exists $expect]} { fail "no $expect: run make patterns" }
    if {[catch {exec tclsh [file join $root scripts score.tcl] $expect [file join $folder waves.txt]} text]} {
        fail "score.tcl on the reference read: $text"
    }
    set scored [figures_of $text]
    lassign [pick $scored {errors clk_to_q_diff_ns wl_pulse_diff_ns charge_diff_fc} reference] ref_errors ref_clk_to_q ref_pulse ref_charge
    if {$ref_errors != 0} { fail "the reference read has $ref_errors errors" }
    foreach name {ref_clk_to_q ref_pulse ref_charge} { puts [format "%s = %.4g" $name [set $name]] }
}

# The power bench's stimulus on the whole macro, at typical only: the reference of the model's power.
# The window comes from the pattern's expectations, and the scorer checks every read of the run.
if {$corner eq "tt"} {
    set expect [file join $root build patterns power.expect]
    if {[catch {open $expect} in]} { fail "no $expect: run make patterns" }
    set window [regexp -all -inline -line {^power \S+ (\S+) (\S+)$} [read $in]]
    close $in
    if {[llength $window] != 3} { fail "$expect holds no single power window" }
    lassign $window - from to
    set power [run_deck power benches/model_power.sp [list [format ".csparam from_s=%sn to_s=%sn" $from $to]]]
    lassign [pick $power {power_vdd_uw power_vdda_uw} power] power_vdd power_vdda
    if {[catch {exec tclsh [file join $root scripts score.tcl] $expect [file join $folder power_waves.txt]} text]} {
        fail "score.tcl on the power run: $text"
    }
    lassign [pick [figures_of $text] {errors supply_uw} power] power_errors power_uw
    if {$power_errors != 0} { fail "the power run has $power_errors errors" }
    puts [format "power_uw = %.4g" $power_uw]
    puts [format "power_vdd_uw = %.4g" $power_vdd]
    puts [format "power_vdda_uw = %.4g" $power_vdda]
    puts [format "power_cpu_s = %.2f" [dict get $cpu power]]
}

# The model in Icarus: single reads, and at typical the power bench's pattern. Long traffic runs outside
# CI (make long-traffic).
set model_args {}
if {$corner eq "tt"} { set model_args {-power power} }
if {[catch {exec tclsh [file join $root scripts run_model.tcl] $params_folder [file join $folder model] {*}$model_args 2>@1} text]} {
    fail "run_model.tcl: $text"
}
puts $text
set model [figures_of $text]
lassign [pick $model {clk_to_q_diff_ns} model] model_clk_to_q

# the model's power against the transistors' on the same pattern
if {$corner eq "tt"} {
    lassign [pick $model {model_power_uw model_power_bitline_uw} model] model_power model_bitline
    set error [expr {100.0 * ($model_power - $power_uw) / $power_uw}]
    puts [format "power_error_signed_pct = %.4g" $error]
    puts [format "power_error_pct = %.4g" [expr {abs($error)}]]
    puts [format "power_vdda_error_signed_pct = %.4g" [expr {100.0 * ($model_bitline - $power_vdda) / $power_vdda}]]
}

# the model's access time against the reference read
if {$corner eq "tt"} {
    set error [expr {100.0 * ($model_clk_to_q - $ref_clk_to_q) / $ref_clk_to_q}]
    puts [format "access_error_signed_pct = %.4g" $error]
    puts [format "access_error_pct = %.4g" [expr {abs($error)}]]
}

# the slowest transistor run of the bench, and all of them, which CI spends
set slowest 0.0
set total 0.0
dict for {name seconds} $cpu {
    set slowest [expr {max($slowest, $seconds)}]
    set total [expr {$total + $seconds}]
}
puts [format "cpu_total_s = %.2f" $total]
puts [format "cpu_s = %.2f" $slowest]
