#!/usr/bin/env tclsh
# Tests of scripts/array_caps.tcl

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases array_caps]

proc run {name} {
    global cases
    run_script array_caps.tcl [file join $cases $name.spice]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

proc near {value expected} {
    expr {$value ne "" && abs($value - $expected) < 0.002}
}

# known answers: TBLA of 12 + 8 fF against BLA3 of 21 fF, TBLB of 22 fF against 20 fF
lassign [run known] code output
check "known case runs" [expr {$code == 0}]
check "TBLA sums its capacitors to 20 fF" [near [figure $output tbl_a_ff] 20.0]
check "port A is 4.762 % light against its heaviest line" [near [figure $output tbl_a_offset_pct] -4.762]
check "port B is 10 % heavy, relative to the main line" [near [figure $output tbl_b_offset_pct] 10.0]
check "the worse port sets the figure" [near [figure $output tbl_offset_pct] 10.0]
check "port A's range is 20 to 21 fF" [expr {[near [figure $output bl_a_min_ff] 20.0] && [near [figure $output bl_a_max_ff] 21.0]}]

# the largest offset wins whatever its sign, in both orders
lassign [run order_low] code output
check "a line 4 % light beats one 3 % heavy" [expr {$code == 0 && [near [figure $output tbl_a_offset_pct] 4.167]}]
lassign [run order_high] code output
check "a line 4 % heavy beats one 3 % light" [expr {$code == 0 && [near [figure $output tbl_a_offset_pct] -3.846]}]

# a coupling capacitor loads both of its nets
lassign [run coupled] code output
check "coupling counts on TBLA" [near [figure $output tbl_a_ff] 20.0]
check "coupling counts on BLB0" [near [figure $output bl_b_max_ff] 21.0]

# garbled, short, negative, missing or unequal inputs must fail and print no figure
foreach name {garbled negative short missing drains empty absent} {
    lassign [run $name] code output
    check "$name fails" [expr {$code != 0 && ![string match "*_ff =*" $output]}]
}

finish test_array_caps
