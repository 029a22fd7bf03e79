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

# The model in Icarus: single reads. Its power on the power bench's pattern is judged in the power bench,
# and long traffic runs outside CI (make long-traffic).
if {[catch {exec tclsh [file join $root scripts run_model.tcl] $params_folder [file join $folder model] 2>@1} text]} {
    fail "run_model.tcl: $text"
}
puts $text
set model [figures_of $text]
lassign [pick $model {clk_to_q_diff_ns} model] model_clk_to_q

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
