#!/usr/bin/env tclsh
# Tests of scripts/score.tcl

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases score]

proc run {args} { run_script score.tcl {*}$args }

proc figures {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set found $name $value }
    return $found
}

proc near {found name expected} {
    if {![dict exists $found $name]} { return 0 }
    set value [dict get $found $name]
    expr {abs($value - $expected) <= 0.005 * abs($expected) + 1e-9}
}

# known answers on a table whose edges are placed by hand
lassign [run $cases/base.expect $cases/base.tbl] code output
set found [figures $output]
check "base runs" [expr {$code == 0}]
check "base prints no CPU time" [expr {![dict exists $found cpu_s]}]
foreach {name expected} {
    errors 0 bit_errors 0 reads_checked 2 same_row_overlaps 1
    clk_to_q_diff_ns 1.65 clk_to_q_same_ns 1.45 wl_pulse_diff_ns 0.4 wl_pulse_same_ns 0.6
    wl_early_pct 33.3333 charge_diff_fc 46 charge_forced_fc 55 precharge_saving_pct 16.3636
    supply_uw 12.06 current_na 10050 twl_mv 1200
    split_diff_mv 120 split_same_mv 120 split_swapped_mv -120
    track_diff_ps 150 track_same_ps 150 slope_diff_mv_ps 0.6 slope_same_mv_ps 1.0
} {
    check "base $name = $expected" [near $found $name $expected]
}

# the slope of the line that stays high, as a swapped data bit would take it
check "base slope_swapped_mv_ps = 0" [expr {[dict exists $found slope_swapped_mv_ps] && abs([dict get $found slope_swapped_mv_ps]) < 1e-6}]

# the slowest output is bit 7 in one read and bit 1 in the other, so both orders are covered above;
# here a wrong bit, a stray pulse, a missing pulse, and the charge labels swapped to flip the sign
lassign [run $cases/faults.expect $cases/base.tbl] code output
set found [figures $output]
check "faults runs" [expr {$code == 0}]
check "faults errors = 3" [near $found errors 3]
check "faults bit_errors = 1" [near $found bit_errors 1]
check "faults saving is negative" [near $found precharge_saving_pct -19.5652]

# missing or garbled input must fail
foreach {label arguments} [list \
    "garbled number" [list $cases/base.expect $cases/garbled.tbl] \
    "ragged row" [list $cases/base.expect $cases/ragged.tbl] \
    "unknown expectation" [list $cases/unknown.expect $cases/base.tbl] \
    "wordline column missing" [list $cases/nocolumn.expect $cases/base.tbl] \
    "sense enable before the wordline" [list $cases/track_early.expect $cases/base.tbl] \
    "tracked wordline missing" [list $cases/track_missing.expect $cases/base.tbl] \
    "tracking mark without its bit" [list $cases/track_short.expect $cases/base.tbl] \
    "table missing" [list $cases/base.expect $cases/absent.tbl] \
    "a third argument" [list $cases/base.expect $cases/base.tbl $cases/run.log] \
    "no arguments" {} \
] {
    lassign [run {*}$arguments] code output
    check "$label fails" [expr {$code != 0}]
}

finish score
