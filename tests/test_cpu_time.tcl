#!/usr/bin/env tclsh
# Tests of scripts/cpu_time.tcl

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases cpu_time]

proc run {args} { run_script cpu_time.tcl {*}$args }

proc reads {output expected} {
    if {![regexp {^cpu_s = (\S+)$} $output -> value]} { return 0 }
    expr {abs($value - $expected) < 0.006}
}

# known answers: ngspice two levels up, user plus system ticks over the tick rate
lassign [run $cases/chain 300 100] code output
check "chain runs" [expr {$code == 0}]
check "chain gives 316.5 s" [reads $output 316.5]
lassign [run $cases/chain 300 50] code output
check "chain at 50 ticks gives 633 s" [reads $output 633.0]
lassign [run $cases/chain 100 100] code output
check "ngspice itself gives 316.5 s" [reads $output 316.5]
lassign [run $cases/spaced 300 100] code output
check "name with spaces and parentheses gives 120.34 s" [reads $output 120.34]

# no ngspice above, or a garbled, short or missing record, must fail
foreach {label arguments} [list \
    "no ngspice ancestor" [list $cases/orphan 300 100] \
    "garbled tick count" [list $cases/garbled 300 100] \
    "short record" [list $cases/short 300 100] \
    "missing process" [list $cases/chain 400 100] \
    "missing tree" [list $cases/absent 300 100] \
    "zero tick rate" [list $cases/chain 300 0] \
    "garbled tick rate" [list $cases/chain 300 1OO] \
    "two arguments" [list $cases/chain 300] \
    "this process, outside ngspice" {} \
] {
    lassign [run {*}$arguments] code output
    check "$label fails" [expr {$code != 0 && ![string match "*cpu_s =*" $output]}]
}

finish cpu_time
