#!/usr/bin/env tclsh
# Darter-Bank stimulus generator
#
# Writes build/patterns/NAME.stim.sp (PWL sources for both ports' pins, read by a bench) and
# build/patterns/NAME.expect (what scripts/score.tcl holds the waveforms to). Both files are generated,
# so neither is committed.
#
# usage: tclsh scripts/pattern.tcl NAME OUTDIR

set edge_ps 50
set pins_in {CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7}

# checkerboard of a row and its inverse
proc checker {row} { expr {$row % 2 ? 0xAA : 0x55} }
proc inverse {value} { expr {~$value & 0xFF} }

# Each port: period and first edge in ns, then one entry a cycle: {R row}, {W row data} or {N}.
# A pattern may also hold track, a list of {cycle value} for the test input on port A's cycles,
# and marks, which name the accesses that the figures are taken from.

proc pattern_function {} {
    set a {
        {W 5 0x3C} {W 6 0xA5} {R 10} {R 9} {R 6} {W 10 0xF0} {R 10} {R 5}
        {R 9} {R 10} {R 9} {N} {N}
    }
    set b {
        {W 10 0xA5} {W 9 0x5A} {R 5} {N} {R 6} {R 9} {W 5 0x0F} {R 10}
        {N} {N} {N} {R 5} {N}
    }
    dict create \
        A [dict create period 10.0 first 2.0 ops $a] \
        B [dict create period 10.0 first 2.0 ops $b] \
        track {{0 0} {10 1} {11 0}} \
        marks {
            {clk2q diff A 3} {clk2q same A 4}
            {pulse diff A 3} {pulse same A 4}
            {charge diff A 8} {charge forced A 10}
        }
}

# A short timing run for design work: one different-row read, one same-row read with both clocks together,
# and the different-row read again with the test input forcing the same-row path.
proc pattern_timing {} {
    dict create \
        A [dict create period 5.0 first 2.0 ops {{W 9 0x5A} {R 9} {R 6} {R 9} {N}}] \
        B [dict create period 5.0 first 2.0 ops {{W 6 0xA5} {N} {R 6} {N} {N}}] \
        track {{3 1} {4 0}} \
        marks {
            {clk2q diff A 1} {clk2q same A 2}
            {pulse diff A 1} {pulse same A 2}
            {charge diff A 1} {charge forced A 3}
        }
}

# Asynchronous 100 and 77 MHz; port B starts 260 ps late, so the edges at about 130, 260 and 390 ns
# come 130, 0 and -130 ps apart, and both ports read one row there.
proc pattern_traffic {} {
    set a {}
    for {set row 0} {$row < 8} {incr row} { lappend a [list W $row [checker $row]] }
    foreach row {8 9 10 11 12} { lappend a [list R $row] }
    lappend a {R 3}
    foreach row {13 14 15} { lappend a [list R $row] }
    for {set row 0} {$row < 8} {incr row} { lappend a [list W $row [inverse [checker $row]]] }
    lappend a {R 8} {R 0}
    foreach row {9 10 11 12 13 14 15} { lappend a [list R $row] }
    foreach row {1 2 4 5 7} { lappend a [list R $row] }
    lappend a {R 6} {N} {N} {N}

    set b {}
    for {set row 8} {$row < 16} {incr row} { lappend b [list W $row [checker $row]] }
    lappend b {R 0} {R 1} {R 3}
    foreach row {2 4 5 6 7} { lappend b [list R $row] }
    foreach row {8 9 10 11} { lappend b [list W $row [inverse [checker $row]]] }
    lappend b {R 0}
    foreach row {12 13 14 15} { lappend b [list W $row [inverse [checker $row]]] }
    foreach row {1 2 3 4 5} { lappend b [list R $row] }
    lappend b {R 6} {R 7} {N}

    dict create \
        A [dict create period 10.0 first 2.0 ops $a] \
        B [dict create period [expr {1000.0 / 77.0}] first 2.26 ops $b] \
        track {} marks {}
}

# Both ports read addresses from a fixed-seed generator at 100 and 77 MHz.
proc pattern_power {} {
    set seed 12345
    foreach port {A B} count {14 11} {
        set ops($port) {}
        for {set n 0} {$n < $count} {incr n} {
            set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
            lappend ops($port) [list R [expr {($seed >> 16) % 16}]]
        }
        lappend ops($port) {N}
    }
    dict create \
        A [dict create period 10.0 first 2.0 ops $ops(A)] \
        B [dict create period [expr {1000.0 / 77.0}] first 2.26 ops $ops(B)] \
        track {} marks {{power read A 2 12}} unchecked 1
}

# Clocks stopped after a supply ramp; the current is taken once the power-up state has settled.
proc pattern_standby {} {
    dict create \
        A [dict create period 10.0 first 2.0 ops {{N} {N} {N} {N} {N} {N}}] \
        B [dict create period 10.0 first 2.0 ops {{N} {N} {N} {N} {N} {N}}] \
        track {} stopped 1 \
        marks {
            {current idle 40.0 60.0}
            {peak twl_idle 40.0 60.0 v(xdut.twla_a),v(xdut.twla_b),v(xdut.twlb_a),v(xdut.twlb_b)}
        }
}

# Column 0's split at sense enable in every case: quiet different-row reads, different-row reads while the
# other port writes opposite data into another row of column 0 just after the reader's wordline rises, both
# wordlines of one row together, and the other port's wordline half-way through the reader's tracking time.
# The array starts in checkerboard.
proc pattern_column {} {
    set initial [lmap row [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 end] { checker $row }]
    set a {{R 2} {N} {R 4} {W 11 0x55} {R 6} {R 7} {R 8} {N}}
    set b {{N} {R 3} {W 8 0xAA} {R 5} {R 6} {R 7} {R 8} {N}}
    set shift {0 0 0.05 -0.05 0 0.09 -0.09 0}
    dict create \
        A [dict create period 5.0 first 2.0 ops $a] \
        B [dict create period 5.0 first 2.0 ops $b shift $shift] \
        track {} initial $initial slice 1 \
        marks {
            {split diff A 0} {split diff B 1} {split diff A 2} {split diff B 3}
            {split same A 4} {split same B 4} {split same A 5} {split same B 6}
        }
}

# edge time of a port's cycle, in ns
proc edge {port n} {
    set t [expr {[dict get $port first] + $n * [dict get $port period]}]
    if {[dict exists $port shift] && $n < [llength [dict get $port shift]]} {
        set t [expr {$t + [lindex [dict get $port shift] $n]}]
    }
    return $t
}

# cell storage nodes of the array inside the macro of the harness
set cell_node {xdut.xarray.xarray.xcell_r%d_c%d}

# pin values of one cycle
proc pins {op} {
    set values [dict create CLK 0 CEN 1 WEN 1]
    set row 0
    set data 0
    switch -- [lindex $op 0] {
        R { dict set values CEN 0; set row [lindex $op 1] }
        W { dict set values CEN 0; dict set values WEN 0; set row [lindex $op 1]; set data [lindex $op 2] }
        N {}
        default { error "unknown operation '$op'" }
    }
    if {$row < 0 || $row > 15 || $data < 0 || $data > 255} { error "operation '$op' is out of range" }
    for {set bit 0} {$bit < 4} {incr bit} { dict set values A$bit [expr {($row >> $bit) & 1}] }
    for {set bit 0} {$bit < 8} {incr bit} { dict set values D$bit [expr {($data >> $bit) & 1}] }
    return $values
}

# PWL text of one pin: each new level from its time on, with a real edge
proc pwl {start times levels} {
    global edge_ps
    set rise [expr {$edge_ps * 1e-3}]
    set points [list 0 [expr {$start ? "{vdd}" : 0}]]
    set last $start
    foreach t $times level $levels {
        if {$level == $last} continue
        lappend points [format %.4fn $t] [expr {$last ? "{vdd}" : 0}]
        lappend points [format %.4fn [expr {$t + $rise}]] [expr {$level ? "{vdd}" : 0}]
        set last $level
    }
    return $points
}

# Levels of a cycle at the controller's inputs, for a bench without the front end: access (busy register's
# D), registered write, column 0's data and the one-hot row selects.
proc slice_pins {op} {
    set values [pins $op]
    set access [expr {![dict get $values CEN]}]
    set row [expr {[dict get $values A0] + 2 * [dict get $values A1] + 4 * [dict get $values A2] + 8 * [dict get $values A3]}]
    set slice [dict create CLK 0 ACC $access WE [expr {$access && ![dict get $values WEN]}] D0 [dict get $values D0]]
    for {set r 0} {$r < 16} {incr r} { dict set slice RS$r [expr {$access && $r == $row}] }
    return $slice
}

proc write_stim {name pattern file} {
    global pins_in
    set inputs $pins_in
    set levels pins
    if {[dict exists $pattern slice]} {
        set inputs {CLK ACC WE D0 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15}
        set levels slice_pins
    }
    set out [open $file w]
    puts $out "* Stimulus $name, generated by scripts/pattern.tcl; do not edit"
    set stop 0
    foreach port {A B} {
        set p [dict get $pattern $port]
        set ops [dict get $p ops]
        set half [expr {[dict get $p period] / 2.0}]
        set times {}
        set registered {}
        foreach pin $inputs { set level($pin) {} }
        for {set n 0} {$n < [llength $ops]} {incr n} {
            set values [$levels [lindex $ops $n]]
            set t [expr {max(0.1, [edge $p $n] - $half)}]
            lappend times $t
            # without the front end's registers, the write, data and row selects change at the edge itself,
            # as registered levels would, and hold through the access
            lappend registered [expr {max(0.1, [edge $p $n])}]
            foreach pin $inputs { lappend level($pin) [dict get $values $pin] }
        }
        set stop [expr {max($stop, [edge $p [llength $ops]])}]
        foreach pin $inputs {
            if {$pin eq "CLK"} continue
            set when $times
            if {[dict exists $pattern slice] && $pin ne "ACC"} { set when $registered }
            set points [pwl [lindex $level($pin) 0] $when $level($pin)]
            puts $out "V[string tolower $pin$port]_src s_[string tolower $pin$port] 0 PWL([join $points { }])"
        }
        # clock: rising at every edge, falling half a period later
        set ctimes {}
        set clevels {}
        if {![dict exists $pattern stopped]} {
            for {set n 0} {$n < [llength $ops]} {incr n} {
                lappend ctimes [edge $p $n] [expr {[edge $p $n] + $half}]
                lappend clevels 1 0
            }
        }
        puts $out "Vclk[string tolower $port]_src s_clk[string tolower $port] 0 PWL([join [pwl 0 $ctimes $clevels] { }])"
    }
    set ttimes {0}
    set tlevels {0}
    set a [dict get $pattern A]
    foreach change [dict get $pattern track] {
        lassign $change cycle value
        lappend ttimes [expr {max(0.1, [edge $a $cycle] - [dict get $a period] / 2.0)}]
        lappend tlevels $value
    }
    puts $out "Vtrack_same_src s_track_same 0 PWL([join [pwl 0 $ttimes $tlevels] { }])"
    if {[dict exists $pattern initial]} {
        global cell_node
        set row 0
        foreach value [dict get $pattern initial] {
            set nodes {}
            for {set bit 0} {$bit < 8} {incr bit} {
                set cell [format $cell_node $row $bit]
                set stored [expr {($value >> $bit) & 1}]
                lappend nodes "v($cell.q)=[expr {$stored ? {{vdda}} : 0}]" "v($cell.qb)=[expr {$stored ? 0 : {{vdda}}}]"
            }
            puts $out ".ic [join $nodes { }]"
            incr row
        }
    }
    puts $out ".param tstop=[format %.3fn $stop]"
    close $out
    return $stop
}

# Replay both ports in edge order. A write to a word that the other port accesses in an overlapping cycle
# is outside the specification, so the generator refuses such a pattern.
proc write_expect {name pattern file stop} {
    set events {}
    foreach port {A B} {
        set p [dict get $pattern $port]
        set ops [dict get $p ops]
        for {set n 0} {$n < [llength $ops]} {incr n} {
            set op [lindex $ops $n]
            if {[lindex $op 0] eq "N"} continue
            lappend events [list [edge $p $n] [edge $p [expr {$n + 1}]] $port $n $op]
        }
    }
    set events [lsort -real -index 0 $events]
    foreach one $events {
        lassign $one start end port n op
        foreach other $events {
            lassign $other ostart oend oport
            if {$oport eq $port || [lindex $other 4 1] != [lindex $op 1]} continue
            if {$ostart < $end && $start < $oend && ("W" in [list [lindex $op 0] [lindex $other 4 0]])} {
                error "$name: port $port cycle $n and port $oport cycle [lindex $other 3] touch row [lindex $op 1] in overlapping cycles with a write"
            }
        }
    }

    array set memory {}
    if {[dict exists $pattern initial]} {
        set row 0
        foreach value [dict get $pattern initial] { set memory($row) $value; incr row }
    }
    set out [open $file w]
    puts $out "# Expectations of $name, generated by scripts/pattern.tcl; do not edit"
    puts $out "stop $stop"
    foreach one $events {
        lassign $one start end port n op
        lassign $op kind row data
        puts $out [format "access %s %d %.4f %.4f %d %s" $port $n $start $end $row $kind]
        if {$kind eq "W"} {
            set memory($row) $data
        } elseif {![info exists memory($row)]} {
            if {![dict exists $pattern unchecked]} {
                error "$name: port $port cycle $n reads row $row before any write"
            }
            unset -nocomplain last($port)
        } else {
            set last($port) $memory($row)
            set read_bit($port,$n) [expr {$memory($row) & 1}]
        }
        # Q is held until the port's next read, so it is checked at the end of every later cycle too
        set p [dict get $pattern $port]
        set ops [dict get $p ops]
        for {set m $n} {$m < [llength $ops]} {incr m} {
            if {$m > $n && [lindex $ops $m 0] ne "N"} break
            if {[info exists last($port)]} {
                set when [expr {[edge $p [expr {$m + 1}]] - 0.1 * [dict get $p period]}]
                # a bench without the front end has column 0 alone, so only bit 0 is checked there
                set width [expr {[dict exists $pattern slice] ? 1 : 8}]
                puts $out [format "sample %s %d %.4f 0x%02X %d" $port $m $when $last($port) $width]
            }
        }
    }
    foreach mark [dict get $pattern marks] {
        lassign $mark kind label port n extra
        if {$kind in {current peak}} {
            puts $out [join $mark " "]
            continue
        }
        set p [dict get $pattern $port]
        switch -- $kind {
            clk2q - pulse {
                puts $out [format "%s %s %s %.4f %.4f %d" $kind $label $port [edge $p $n] [edge $p [expr {$n + 1}]] \
                    [lindex [dict get $p ops] $n 1]]
            }
            charge {
                puts $out [format "charge %s %.4f %.4f" $label [edge $p $n] [edge $p [expr {$n + 1}]]]
            }
            split {
                # the line that stays high is the true one when column 0 holds a 1
                set row [lindex [dict get $p ops] $n 1]
                if {![info exists read_bit($port,$n)]} { error "$name: split mark on port $port cycle $n, which is no read" }
                puts $out [format "split %s %s %.4f %.4f %d" $label $port [edge $p $n] [edge $p [expr {$n + 1}]] $read_bit($port,$n)]
            }
            power {
                puts $out [format "power %s %.4f %.4f" $label [edge $p $n] [edge $p $extra]]
            }
            default { error "unknown mark '$mark'" }
        }
    }
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "pattern.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/pattern.tcl NAME OUTDIR"
        exit 2
    }
    lassign $argv name folder
    if {[info procs pattern_$name] eq ""} {
        puts stderr "pattern.tcl: no pattern '$name'"
        exit 2
    }
    file mkdir $folder
    set pattern [pattern_$name]
    set stop [write_stim $name $pattern [file join $folder $name.stim.sp]]
    write_expect $name $pattern [file join $folder $name.expect] $stop
    puts "pattern $name: [file join $folder $name.stim.sp], stop at $stop ns"
}
