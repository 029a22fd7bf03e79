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
check "random traffic raised no flag" [expr {![regexp -line {^logic_bench: (random|100|77|address).*flags [1-9]} $text]}]
foreach {phase kind a b} {
    "port A clocked while busy" busy 1 0
    "port B clocked while busy" busy 0 1
    "unknown CEN with a read" unknown-input 1 0
    "unknown CEN with a write" unknown-input 1 0
    "unknown WEN" unknown-input 0 1
    "unknown address on a write" unknown-input 1 0
    "unknown address on a read" unknown-input 0 1
    "write against a stopped clock" collision 1 0
    "write after the longest cycle" collision 0 0
    "write 15 ns into a 20 ns cycle" collision 1 0
} {
    check "$phase: $kind flags $a and $b" [string match "*logic_bench: $phase: $kind flags $a on port A and $b on port B*" $text]
}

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
