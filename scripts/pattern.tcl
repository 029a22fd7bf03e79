#!/usr/bin/env tclsh
# Darter-Bank stimulus generator

set edge_ps 50
set pins_in {CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7}

# checkerboard of a row and its inverse
proc checker {row} { expr {$row % 2 ? 0xAA : 0x55} }
proc inverse {value} { expr {~$value & 0xFF} }

# Each port: period and first edge in ns, then one entry a cycle: {R row}, {W row data} or {N}. Port B may
# also hold shift, a list of offsets in ns added to its edges. A pattern holds initial, the sixteen words
# that the array starts from. It may also hold track, a list of {cycle value} for the test input on port
# A's cycles, and marks, which name the accesses that the figures are taken from.
#
# The whole-macro patterns launch each cycle's inputs 0.5 ns after the previous edge and keep the clocks
# high for 2 ns. Every input and clock event then falls inside an access, where the simulator takes short
# steps anyway, instead of adding two events of its own to every cycle.

# rows holding checkerboard, or its inverse where invert is 1
proc checker_rows {{invert 0}} {
    lmap row {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { expr {$invert ? [inverse [checker $row]] : [checker $row]} }
}

# Both ports write a word that starts inverted. A different-row read of port A is repeated with the test
# input forcing the same-row path, then both ports read the two written words and row 6 with port B's edge
# 0, 130 ps after and 130 ps before port A's, so each port reads back the other's write.
proc pattern_function {} {
    set initial [checker_rows]
    lset initial 5 0x5A
    lset initial 6 0x5A
    lset initial 10 0xC3
    dict create \
        A [dict create period 6.0 first 2.0 ops {{W 5 0xA5} {R 6} {R 6} {R 5} {R 10} {R 6}}] \
        B [dict create period 6.0 first 2.0 ops {{W 10 0x3C} {N} {N} {R 5} {R 10} {R 6}} \
            shift {0 0 0 0 0.13 -0.13}] \
        track {{2 1} {3 0}} initial $initial launch 0.5 high 2.0 \
        marks {
            {clk2q diff A 1} {clk2q same A 3}
            {pulse diff A 1} {pulse same A 3}
            {charge diff A 1} {charge forced A 2}
        }
}

# A short timing run for design work: one different-row read, one same-row read with both clocks together,
# and the different-row read again with the test input forcing the same-row path.
proc pattern_timing {} {
    dict create \
        A [dict create period 5.0 first 2.0 ops {{W 9 0x5A} {R 9} {R 6} {R 9} {N}}] \
        B [dict create period 5.0 first 2.0 ops {{W 6 0xA5} {N} {R 6} {N} {N}}] \
        track {{3 1} {4 0}} initial [checker_rows 1] launch 0.5 high 2.0 \
        marks {
            {clk2q diff A 1} {clk2q same A 2}
            {pulse diff A 1} {pulse same A 2}
            {charge diff A 1} {charge forced A 3}
        }
}

# Asynchronous 100 and 77 MHz over an array in checkerboard. Each port writes the inverse of the checkerboard
# into two rows (0x55 into one, 0xAA into the other), so every written bit flips, and reads the other port's
# two rows. Port B starts 3.039 ns after time zero, so its fourth edge comes with port A's fifth, where both
# read row 12, which port A wrote.
proc pattern_traffic {} {
    dict create \
        A [dict create period 10.0 first 2.0 ops {{W 3 0x55} {W 12 0xAA} {R 5} {R 10} {R 12}}] \
        B [dict create period [expr {1000.0 / 77.0}] first 3.039 ops {{W 5 0x55} {W 10 0xAA} {R 3} {R 12}}] \
        track {} initial [checker_rows] launch 0.5 high 2.0 marks {}
}

# Both ports read addresses from a fixed-seed generator at 100 and 77 MHz. The window holds four reads of
# port A and three of port B, and both ports are quiet at its ends.
proc pattern_power {} {
    set seed 12345
    foreach port {A B} count {5 4} {
        set ops($port) {}
        for {set n 0} {$n < $count} {incr n} {
            set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
            lappend ops($port) [list R [expr {($seed >> 16) % 16}]]
        }
    }
    dict create \
        A [dict create period 10.0 first 2.0 ops $ops(A)] \
        B [dict create period [expr {1000.0 / 77.0}] first 2.26 ops $ops(B)] \
        track {} initial [checker_rows] launch 0.5 high 2.0 marks {{power read A 1 5}}
}

# Clocks stopped after a supply ramp; the current is taken once the power-up state has settled. The array
# powers up by itself here, so it gets no initial state.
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

# Column 0's split at sense enable in every case, with each port's tracking time in the first case of
# each mode. The array starts in checkerboard. Each port reads a different row while the other port writes
# opposite data into another row of column 0 just after the reader's wordline rises. Both ports then read
# one row with their wordlines together, with port B's wordline half-way through port A's tracking time,
# and with port B's wordline opening as port A's closes, so that port A's wordline closes during port B's
# tracking.
proc pattern_column {} {
    set initial [checker_rows]
    set a {{R 4} {W 11 0x55} {R 6} {R 7} {R 8}}
    set b {{W 8 0xAA} {R 5} {R 6} {R 7} {R 8}}
    set shift {0.05 -0.05 0 0.3 0.6}
    dict create \
        A [dict create period 5.0 first 2.0 ops $a] \
        B [dict create period 5.0 first 2.0 ops $b shift $shift] \
        track {} initial $initial slice 1 \
        marks {
            {split diff A 0} {split diff B 1}
            {split same A 2} {split same B 2} {split same A 3} {split same B 3} {split same A 4} {split same B 4}
            {track diff_a A 0} {track diff_b B 1} {track same_a A 2} {track same_b B 2}
        }
}

# The timed model's reference: one different-row read of port A with port B idle. Port A's outputs start
# from the inverse of the word, as after a read of the next row, so every output changes.
proc pattern_reference {} {
    dict create \
        A [dict create period 4.0 first 1.0 ops {{R 2}}] \
        B [dict create period 4.0 first 1.0 ops {{N}}] \
        track {} initial [checker_rows] held {A 0xAA} launch 0.5 high 2.0 \
        marks {{clk2q diff A 0} {pulse diff A 0} {charge diff A 0}}
}

# edge time of a port's cycle, in ns
proc edge {port n} {
    set t [expr {[dict get $port first] + $n * [dict get $port period]}]
    if {[dict exists $port shift] && $n < [llength [dict get $port shift]]} {
        set t [expr {$t + [lindex [dict get $port shift] $n]}]
    }
    return $t
}

# Storage node of one bitcell inside the harness's macro. The schematic array keeps each cell as a
# subcircuit; the extracted array that signoff simulates is flat, with nets such as xcell_r0_c0_q.
set array_path xdut.xarray
set array_naming flat

proc cell_node {row column node} {
    global array_path array_naming
    switch -- $array_naming {
        hierarchical { return "$array_path.xcell_r${row}_c${column}.$node" }
        flat { return "$array_path.xcell_r${row}_c${column}_$node" }
        default { error "unknown array naming '$array_naming'" }
    }
}

# Starting levels of the periphery's latches at idle, relative to the macro: node and level, 1 for the
# supply. Output latches hold 0, or the word that held gives for the port, and every register holds 0
# except the write-enable register, whose 1 means a read. One node of each loop is enough, and every .ic
# node slows each iteration of the operating point.
proc periphery_state {{held {}}} {
    set state {}
    foreach port {a b} {
        set prefix xdut.xport$port
        set word [expr {[dict exists $held [string toupper $port]] ? [dict get $held [string toupper $port]] : 0}]
        for {set column 0} {$column < 8} {incr column} {
            lappend state $prefix.xcol$column.xlatch.qi [expr {($word >> $column) & 1}]
        }
        foreach register {a_reg0 a_reg1 a_reg2 a_reg3 d_reg0 d_reg1 d_reg2 d_reg3 d_reg4 d_reg5 d_reg6 d_reg7 busy_reg} {
            lappend state $prefix.xfront.x$register.net5 0
        }
        lappend state $prefix.xfront.xwen_reg.net5 1
    }
    return $state
}

# .ic lines of the array's initial words and, for the whole macro, of the periphery
proc initial_state {pattern} {
    set lines {}
    set row 0
    foreach value [dict get $pattern initial] {
        set nodes {}
        for {set bit 0} {$bit < 8} {incr bit} {
            set stored [expr {($value >> $bit) & 1}]
            lappend nodes "v([cell_node $row $bit q])=[expr {$stored ? {{vdda}} : 0}]"
        }
        lappend lines ".ic [join $nodes { }]"
        incr row
    }
    if {![dict exists $pattern slice]} {
        set nodes {}
        set held [expr {[dict exists $pattern held] ? [dict get $pattern held] : {}}]
        foreach {node level} [periphery_state $held] {
            lappend nodes "v($node)=[expr {$level ? {{vdd}} : 0}]"
            if {[llength $nodes] == 8} {
                lappend lines ".ic [join $nodes { }]"
                set nodes {}
            }
        }
        if {[llength $nodes]} { lappend lines ".ic [join $nodes { }]" }
    }
    return $lines
}

# Time at which a cycle's registered inputs change: half a period before its edge, or with launch, that
# long after the previous edge, as an upstream register on the same clock would drive them. The test input
# is not registered, so it always changes half a period before the edge.
proc launch {pattern port n} {
    if {[dict exists $pattern launch] && $n > 0} {
        return [expr {[edge $port [expr {$n - 1}]] + [dict get $pattern launch]}]
    }
    expr {max(0.1, [edge $port $n] - [dict get $port period] / 2.0)}
}

# clock high time, half a period unless the pattern gives it
proc high_time {pattern port} {
    if {[dict exists $pattern high]} { return [dict get $pattern high] }
    expr {[dict get $port period] / 2.0}
}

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
            lappend times [launch $pattern $p $n]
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
                lappend ctimes [edge $p $n] [expr {[edge $p $n] + [high_time $pattern $p]}]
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
        if {[llength [dict get $pattern initial]] != 16} { error "$name: the initial state holds [llength [dict get $pattern initial]] words, not 16" }
        puts $out [join [initial_state $pattern] \n]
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
            track {
                set row [lindex [dict get $p ops] $n 1]
                if {![info exists read_bit($port,$n)]} { error "$name: track mark on port $port cycle $n, which is no read" }
                puts $out [format "track %s %s %.4f %.4f %d %d" $label $port [edge $p $n] [edge $p [expr {$n + 1}]] \
                    $row $read_bit($port,$n)]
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
    if {[llength $argv] ni {2 3} || [lindex $argv 2] ni {"" flat hierarchical}} {
        puts stderr "usage: tclsh scripts/pattern.tcl NAME OUTDIR ?flat|hierarchical?"
        exit 2
    }
    lassign $argv name folder naming
    if {$naming ne ""} { set array_naming $naming }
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
