#!/usr/bin/env tclsh
# Tests of scripts/pattern.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts pattern.tcl]
set failures 0
set passes 0

proc check {label ok} {
    global failures passes
    if {$ok} { incr passes; puts "ok   $label" } else { incr failures; puts "FAIL $label" }
}

proc lines_of {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    split $text \n
}

set folder [file join $root build tests pattern]
file mkdir $folder

# pin levels of one write: active-low enables, row 5 = 0101, data 0x3C = 00111100
set values [pins {W 5 0x3C}]
check "write drives CEN and WEN low" [expr {[dict get $values CEN] == 0 && [dict get $values WEN] == 0}]
check "row 5 sets A0 and A2 only" [expr {[dict get $values A0] == 1 && [dict get $values A1] == 0 && [dict get $values A2] == 1 && [dict get $values A3] == 0}]
check "data 0x3C sets D2 to D5" [expr {[join [lmap bit {0 1 2 3 4 5 6 7} {dict get $values D$bit}] ""] eq "00111100"}]
check "read keeps WEN high" [expr {[dict get [pins {R 9}] WEN] == 1 && [dict get [pins {R 9}] CEN] == 0}]
check "no-operation keeps CEN high" [expr {[dict get [pins {N}] CEN] == 1}]

# the function pattern's expectations
set pattern [pattern_function]
set stop [write_stim function $pattern $folder/function.stim.sp]
write_expect function $pattern $folder/function.expect $stop
set expect [lines_of $folder/function.expect]
check "function stops at 132 ns" [expr {abs($stop - 132.0) < 1e-9}]
foreach line {
    "sample A 3 41.0000 0x5A 8"
    "sample A 5 61.0000 0xA5 8"
    "sample B 3 41.0000 0x3C 8"
    "clk2q same A 42.0000 52.0000 6"
    "pulse diff A 32.0000 42.0000 9"
    "charge forced 102.0000 112.0000"
} {
    check "function holds '$line'" [expr {$line in $expect}]
}
set stim [join [lines_of $folder/function.stim.sp] \n]
check "clock A rises at 2 ns" [regexp {Vclka_src s_clka 0 PWL\(0 0 2\.0000n 0 2\.0500n \{vdd\} 7\.0000n \{vdd\} 7\.0500n 0 } $stim]
check "test input rises half a cycle before A's cycle 10" [regexp {Vtrack_same_src s_track_same 0 PWL\(0 0 97\.0000n 0 97\.0500n \{vdd\} 107\.0000n \{vdd\} 107\.0500n 0\)} $stim]

# the traffic pattern puts same-row reads 130 ps apart, together, and 130 ps the other way
set pattern [pattern_traffic]
set stop [write_stim traffic $pattern $folder/traffic.stim.sp]
write_expect traffic $pattern $folder/traffic.expect $stop
set accesses [lsearch -all -inline -index 0 [lmap line [lines_of $folder/traffic.expect] {if {$line eq ""} continue; split $line}] access]
foreach {a b gap} {13 10 0.13 26 20 0.0 39 30 -0.13} {
    set one [lsearch -inline -index 2 [lsearch -all -inline -index 1 $accesses A] $a]
    set two [lsearch -inline -index 2 [lsearch -all -inline -index 1 $accesses B] $b]
    set measured [expr {[lindex $two 3] - [lindex $one 3]}]
    check "A cycle $a and B cycle $b read row [lindex $one 5], B later by $gap ns" \
        [expr {[lindex $one 5] == [lindex $two 5] && [lindex $one 6] eq "R" && [lindex $two 6] eq "R" && abs($measured - $gap) < 0.002}]
}
set reads [llength [lsearch -all -index 6 $accesses R]]
check "traffic reads every word through both ports" [expr {[llength [lsort -unique [lmap a $accesses {lindex $a 5}]]] == 16 && $reads >= 32}]

# patterns outside the specification or garbled are refused
proc pattern_clash {} {
    dict create A [dict create period 10.0 first 2.0 ops {{W 3 0x11} {R 3}}] \
        B [dict create period 13.0 first 5.0 ops {{R 3}}] track {} marks {}
}
proc pattern_early {} {
    dict create A [dict create period 10.0 first 2.0 ops {{R 3}}] B [dict create period 13.0 first 5.0 ops {{N}}] track {} marks {}
}
check "a write overlapping the other port's access of its row is refused" [catch {write_expect clash [pattern_clash] $folder/clash.expect 30}]
check "a read of an unwritten row is refused" [catch {write_expect early [pattern_early] $folder/early.expect 30}]
check "an unknown operation is refused" [catch {pins {X 3}}]
check "a row out of range is refused" [catch {pins {R 16}}]

puts "pattern: $passes passed, $failures failed"
exit [expr {$failures > 0}]
