#!/usr/bin/env tclsh
# Tests of scripts/logic.tcl

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases model]

proc run {args} { run_script logic.tcl {*}$args }

puts "stand-in parameters"
set env(SIGNOFF_DIR) [file join $root build tests logic]
lassign [run [file join $cases standin]] code text
check "logic runs" [expr {$code == 0}]
check "no failure" [regexp -line {^failures = 0$} $text]
check "no unknown output" [regexp -line {^unknown_outputs = 0$} $text]
check "both port orders flagged" [string match "*directed collisions: collision flags 3 on port A and 3 on port B*" $text]

puts "missing parameters and a wrong output folder"
lassign [run [file join $cases empty]] code text
check "missing params file fails" [expr {$code != 0}]
unset env(SIGNOFF_DIR)
if {[info exists env(SIGNOFF_NETLIST)]} { unset env(SIGNOFF_NETLIST) }
lassign [run] code text
check "no params folder fails" [expr {$code != 0}]
set env(SIGNOFF_DIR) [file join $root tests cases model out]
lassign [run [file join $cases standin]] code text
check "output folder outside build is refused" [expr {$code != 0 && ![file exists [file join $cases out]]}]

finish test_logic
