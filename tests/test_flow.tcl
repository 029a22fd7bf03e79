#!/usr/bin/env tclsh
# Tests of scripts/flow.tcl's report reading

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases flow]

proc parse {name} {
    global cases
    set folder [file join $cases $name]
    run_script flow.tcl -parse [file join $folder 5_2_route.log] [file join $folder 6_frontend.rpt]
}

# Compare every printed figure with its expected value
proc reads {output expected} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    if {[dict size $found] != [dict size $expected]} { return 0 }
    dict for {name value} $expected {
        if {![dict exists $found $name] || abs([dict get $found $name] - $value) > 1e-6} { return 0 }
    }
    return 1
}

# known answer: worst setup at slow, worst hold at fast, clean routing
lassign [parse known] code output
check "known report runs" [expr {$code == 0}]
check "known report gives 3.9 ns, 0.06 ns, no violation" \
    [reads $output {setup_slack_ns 3.900 hold_slack_ns 0.060 violations 0}]

# the other order, worst setup in the asynchronous group
lassign [parse fast_worse] code output
check "worst setup at fast and hold at slow" \
    [reads $output {setup_slack_ns 1.250 hold_slack_ns 0.080 violations 0}]

# negative slacks, and the last DRC count plus antennas plus violators
lassign [parse violated] code output
check "violated report runs" [expr {$code == 0}]
check "violated report gives -0.42 ns, -0.07 ns, 5 violations" \
    [reads $output {setup_slack_ns -0.420 hold_slack_ns -0.070 violations 5}]

# a missing, partial or garbled report must fail
foreach {label name} {
    "no fast corner" no_corner
    "garbled slack" garbled
    "routing not complete" unrouted
    "no hold path at fast" no_paths
    "violator list cut short" cut
    "missing folder" absent
} {
    lassign [parse $name] code output
    check "$label fails" [expr {$code != 0 && ![string match "*slack_ns =*" $output]}]
}
lassign [run_script flow.tcl -parse [file join $cases known 5_2_route.log]] code output
check "one file fails" [expr {$code != 0}]

finish flow
