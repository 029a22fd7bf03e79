#!/usr/bin/env tclsh
# Tests of scripts/pattern.tcl

source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts pattern.tcl]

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
check "function stops at 38 ns" [expr {abs($stop - 38.0) < 1e-9}]
foreach line {
    "sample A 1 13.4000 0x5A 8"
    "sample A 3 25.4000 0xA5 8"
    "sample B 3 25.5300 0xA5 8"
    "sample B 4 31.2700 0x3C 8"
    "clk2q same A 20.0000 26.0000 5"
    "pulse diff A 8.0000 14.0000 6"
    "charge diff 8.0000 14.0000"
    "charge forced 14.0000 20.0000"
} {
    check "function holds '$line'" [expr {$line in $expect}]
}
set stim [join [lines_of $folder/function.stim.sp] \n]
check "clock A rises at 2 ns and stays high for 2 ns" [regexp {Vclka_src s_clka 0 PWL\(0 0 2\.0000n 0 2\.0500n \{vdd\} 4\.0000n \{vdd\} 4\.0500n 0 } $stim]
check "row address of A's cycle 3 is launched 0.5 ns after edge 2" [regexp {Va0a_src s_a0a 0 PWL\(0 \{vdd\} 2\.5000n \{vdd\} 2\.5500n 0 14\.5000n 0 14\.5500n \{vdd\} 20\.5000n} $stim]
check "test input rises half a cycle before A's cycle 2" [regexp {Vtrack_same_src s_track_same 0 PWL\(0 0 11\.0000n 0 11\.0500n \{vdd\} 17\.0000n \{vdd\} 17\.0500n 0\)} $stim]

# both ports read one row with B's edge together, 130 ps later and 130 ps earlier
set accesses [lsearch -all -inline -index 0 [lmap line $expect {if {$line eq ""} continue; split $line}] access]
foreach {cycle gap} {3 0.0 4 0.13 5 -0.13} {
    set one [lsearch -inline -index 2 [lsearch -all -inline -index 1 $accesses A] $cycle]
    set two [lsearch -inline -index 2 [lsearch -all -inline -index 1 $accesses B] $cycle]
    set measured [expr {[lindex $two 3] - [lindex $one 3]}]
    check "function cycle $cycle reads row [lindex $one 5] on both ports, B later by $gap ns" \
        [expr {[lindex $one 5] == [lindex $two 5] && [lindex $one 6] eq "R" && [lindex $two 6] eq "R" && abs($measured - $gap) < 0.002}]
}

# initial state: row 5 holds 0x5A (bit 0 clear, bit 1 set), and the periphery starts at idle
check "cell r5 c0 starts at 0" [string match "*v(xdut.xarray.xcell_r5_c0_q)=0 v(xdut.xarray.xcell_r5_c1_q)=*" $stim]
check "cell r5 c1 starts at 1" [string match "*v(xdut.xarray.xcell_r5_c1_q)={vdda} *" $stim]
check "output latch starts at 0" [string match "*v(xdut.xportb.xcol7.xlatch.qi)=0*" $stim]
check "write-enable register starts on a read" [string match "*v(xdut.xporta.xfront.xwen_reg.net5)={vdd}*" $stim]
check "busy register starts clear" [string match "*v(xdut.xporta.xfront.xbusy_reg.net5)=0*" $stim]
check "every cell starts set, through one node" [expr {[regexp -all {xcell_r\d+_c\d_q\)=} $stim] == 128 && [regexp -all {xcell_r\d+_c\d_qb\)=} $stim] == 0}]
set array_naming flat
check "flat naming joins the node with an underscore" [expr {[cell_node 3 7 qb] eq "xdut.xarray.xcell_r3_c7_qb"}]
set array_naming mixed
check "an unknown naming is refused" [catch {cell_node 0 0 q}]
set array_naming hierarchical
check "hierarchical naming keeps the cell" [expr {[cell_node 3 7 qb] eq "xdut.xarray.xcell_r3_c7.qb"}]
set array_naming flat
set short [dict replace $pattern initial {0 1 2}]
check "an initial state of three words is refused" [catch {write_stim short $short $folder/short.stim.sp}]

# the traffic pattern: each port writes the inverse of the checkerboard into two rows and reads the
# other's two, and both read row 12 with their edges together
set pattern [pattern_traffic]
set stop [write_stim traffic $pattern $folder/traffic.stim.sp]
write_expect traffic $pattern $folder/traffic.expect $stop
set expect [lines_of $folder/traffic.expect]
set accesses [lsearch -all -inline -index 0 [lmap line $expect {if {$line eq ""} continue; split $line}] access]
check "traffic stops by 56 ns" [expr {$stop < 56.0}]
set one [lsearch -inline -index 2 [lsearch -all -inline -index 1 $accesses A] 4]
set two [lsearch -inline -index 2 [lsearch -all -inline -index 1 $accesses B] 3]
check "A cycle 4 and B cycle 3 read row 12 within 10 ps" \
    [expr {[lindex $one 5] == 12 && [lindex $two 5] == 12 && [lindex $one 6] eq "R" && [lindex $two 6] eq "R" && abs([lindex $two 3] - [lindex $one 3]) < 0.01}]
check "port B's clock is 77 MHz" [expr {abs([dict get $pattern B period] - 1000.0 / 77.0) < 1e-9}]
foreach port {A B} rows {{3 12} {5 10}} other {B A} {
    set written [lmap a [lsearch -all -inline -index 1 $accesses $port] { if {[lindex $a 6] ne "W"} continue; lindex $a 5 }]
    set read [lmap a [lsearch -all -inline -index 1 $accesses $other] { if {[lindex $a 6] ne "R"} continue; lindex $a 5 }]
    check "port $port writes rows $rows" [expr {$written eq $rows}]
    check "port $other reads rows $rows" [expr {[llength [lmap row $rows { if {$row ni $read} continue; set row }]] == 2}]
}
foreach {row value} {3 0x55 12 0xAA 5 0x55 10 0xAA} {
    set reads [lmap a $accesses { if {[lindex $a 5] != $row || [lindex $a 6] ne "R"} continue; set a }]
    set samples [lmap a $reads { lsearch -inline -regexp $expect "^sample [lindex $a 1] [lindex $a 2] \\S+ $value 8$" }]
    check "row $row is read back as $value" [expr {[llength $samples] > 0 && "" ni $samples}]
}
set stim [join [lines_of $folder/traffic.stim.sp] \n]
check "row 3 starts as the checkerboard, inverse of its write" [string match "*v(xdut.xarray.xcell_r3_c0_q)=0 *" $stim]
check "row 12 starts as the checkerboard, inverse of its write" [string match "*v(xdut.xarray.xcell_r12_c0_q)={vdda} *" $stim]

# the power window holds four reads of port A and three of port B
set pattern [pattern_power]
set stop [write_stim power $pattern $folder/power.stim.sp]
write_expect power $pattern $folder/power.expect $stop
set expect [lmap line [lines_of $folder/power.expect] {if {$line eq ""} continue; split $line}]
set window [lsearch -inline -index 0 $expect power]
lassign $window - - from to
set inside [dict create A 0 B 0]
foreach access [lsearch -all -inline -index 0 $expect access] {
    if {[lindex $access 3] >= $from && [lindex $access 3] < $to} { dict incr inside [lindex $access 1] }
}
check "power window is 40 ns" [expr {abs($to - $from - 40.0) < 1e-9}]
check "power window holds 4 reads of A and 3 of B" [expr {[dict get $inside A] == 4 && [dict get $inside B] == 3}]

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

finish pattern
