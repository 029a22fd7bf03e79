#!/usr/bin/env tclsh
# Darter-Bank waveform scoring

proc fail {message} {
    puts stderr "score.tcl: $message"
    exit 1
}

# read the table into columns
proc read_table {path} {
    global column rows
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set names [regexp -all -inline {\S+} [gets $in]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} { fail "$path has no header of vector names" }
    foreach name $names { set column($name) {} }
    set rows 0
    set last -1
    while {[gets $in line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} continue
        if {[llength $values] != [llength $names]} { fail "$path line [expr {$rows + 2}] has [llength $values] values, not [llength $names]" }
        foreach name $names value $values {
            if {![string is double -strict $value]} { fail "$path line [expr {$rows + 2}]: '$value' is no number" }
            lappend column($name) $value
        }
        set time [lindex $values 0]
        if {$time <= $last} { fail "$path line [expr {$rows + 2}]: time does not increase" }
        set last $time
        incr rows
    }
    close $in
    if {$rows < 2} { fail "$path holds no waveform" }
}

proc need {name} {
    global column
    if {![info exists column($name)]} { fail "the table has no column $name" }
    return $column($name)
}

# value of a column at a time, by linear interpolation
proc value_at {name t} {
    global column rows
    set times $column(time)
    set values [need $name]
    # a window that ends on the last sample is in the run, whatever the rounding of ns to s
    if {$t > [lindex $times end] && $t - [lindex $times end] < 1e-15} { set t [lindex $times end] }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { return "" }
    set low 0
    set high [expr {$rows - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] <= $t} { set low $mid } else { set high $mid }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# crossings of a level: list of {time direction}, direction 1 rising and -1 falling
proc crossings {name level} {
    global column
    set times $column(time)
    set values [need $name]
    set found {}
    set previous [lindex $values 0]
    set tprevious [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {($previous < $level) != ($v < $level)} {
            set when [expr {$tprevious + ($level - $previous) * ($t - $tprevious) / ($v - $previous)}]
            lappend found [list $when [expr {$v > $previous ? 1 : -1}]]
        }
        set previous $v
        set tprevious $t
    }
    return $found
}

# pulses above a level: list of {start end}; one still high at the end ends there
proc pulses {name level} {
    global column
    set found {}
    set start ""
    if {[lindex [need $name] 0] >= $level} { set start [lindex $column(time) 0] }
    foreach crossing [crossings $name $level] {
        lassign $crossing when direction
        if {$direction > 0} {
            set start $when
        } elseif {$start ne ""} {
            lappend found [list $start $when]
            set start ""
        }
    }
    if {$start ne ""} { lappend found [list $start [lindex $column(time) end]] }
    return $found
}

proc wordline {port row} { return "v(xdut.wl[string tolower $port]$row)" }
proc output {port bit} { return "v(q[string tolower $port]$bit)" }

# change of a cumulative charge column over a window in ns
proc delta {name start end} {
    set a [value_at $name [expr {$start * 1e-9}]]
    set b [value_at $name [expr {$end * 1e-9}]]
    if {$a eq "" || $b eq ""} { fail "the window $start to $end ns lies outside the run" }
    expr {$b - $a}
}

proc read_expect {path} {
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set lines {}
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} continue
        set shapes {stop 1 access 6 sample 4 clk2q 5 pulse 5 charge 3 power 3 current 3 peak 4 split 5 track 6}
        set kind [lindex $words 0]
        if {![dict exists $shapes $kind] || [llength $words] - 1 < [dict get $shapes $kind]} {
            fail "$path line $number is not understood: $line"
        }
        lappend lines $words
    }
    close $in
    return $lines
}

proc main {argv} {
    global column
    if {[llength $argv] != 2} { fail "usage: score.tcl EXPECT TABLE" }
    lassign $argv expect_path table_path
    set expect [read_expect $expect_path]
    read_table $table_path
    set vdd [lindex [need v(vdd)] end]
    if {$vdd < 0.5} { fail "VDD is $vdd V at the end of the run" }
    set half [expr {$vdd / 2.0}]
    set figures [dict create]

    # accesses and their wordline pulses
    set accesses [lsearch -all -inline -index 0 $expect access]
    set first [tcl::mathfunc::min 1e30 {*}[lmap a $accesses {lindex $a 3}]]
    set access_errors 0
    set wordlines 0
    foreach port {A B} {
        for {set row 0} {$row < 16} {incr row} {
            set name [wordline $port $row]
            if {![info exists column($name)]} continue
            incr wordlines
            set seen($port,$row) [lmap p [pulses $name $half] {
                if {[lindex $p 0] < $first * 1e-9} continue
                set p
            }]
            set claimed($port,$row) {}
        }
    }
    foreach access $accesses {
        lassign $access - port cycle start end row kind
        if {![info exists seen($port,$row)]} { fail "the table has no column [wordline $port $row]" }
        set hits [lmap p $seen($port,$row) {
            if {[lindex $p 0] < $start * 1e-9 || [lindex $p 0] >= $end * 1e-9} continue
            set p
        }]
        if {[llength $hits] != 1} {
            puts "port $port cycle $cycle ($kind row $row): [llength $hits] wordline pulses"
            incr access_errors
        }
        lappend claimed($port,$row) {*}$hits
    }
    set stray 0
    foreach key [array names seen] {
        foreach p $seen($key) {
            if {$p ni $claimed($key)} {
                puts "wordline [string map {, { row }} $key]: pulse at [format %.3f [expr {[lindex $p 0] * 1e9}]] ns on no access of its row"
                incr stray
            }
        }
    }
    if {$wordlines == 0} { fail "the table has no wordline column" }

    # same-row overlaps between the two ports' pulses
    set overlaps 0
    for {set row 0} {$row < 16} {incr row} {
        if {![info exists seen(A,$row)] || ![info exists seen(B,$row)]} continue
        foreach a $seen(A,$row) {
            foreach b $seen(B,$row) {
                if {[lindex $a 0] < [lindex $b 1] && [lindex $b 0] < [lindex $a 1]} { incr overlaps }
            }
        }
    }

    # read data, held until the next read
    set wrong 0
    set missed 0
    set reads 0
    set kinds [dict create]
    foreach access $accesses { dict set kinds [lindex $access 1],[lindex $access 2] [lindex $access 6] }
    foreach sample [lsearch -all -inline -index 0 $expect sample] {
        lassign $sample - port cycle when data bits
        if {$bits eq ""} { set bits 8 }
        if {![string is integer -strict $data]} { fail "sample of port $port cycle $cycle has no data value '$data'" }
        if {![string is integer -strict $bits] || $bits < 1 || $bits > 8} { fail "sample of port $port cycle $cycle has a width of '$bits' bits" }
        set data [expr {$data & ((1 << $bits) - 1)}]
        set read 0
        set bad 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set v [value_at [output $port $bit] [expr {$when * 1e-9}]]
            if {$v eq "" || abs($v - $half) < 0.2 * $vdd} {
                set bad 1
                break
            }
            set read [expr {$read | (($v > $half) << $bit)}]
        }
        if {[dict exists $kinds $port,$cycle] && [dict get $kinds $port,$cycle] eq "R"} { incr reads }
        if {$bad} {
            puts "port $port cycle $cycle: no valid output at $when ns"
            incr missed
            continue
        }
        set diff [expr {$read ^ $data}]
        set count 0
        while {$diff} {
            incr count [expr {$diff & 1}]
            set diff [expr {$diff >> 1}]
        }
        if {$count} { puts [format "port %s cycle %d: read 0x%02X, expected 0x%02X" $port $cycle $read $data] }
        incr wrong $count
    }

    dict set figures bit_errors [expr {$wrong + $missed}]
    dict set figures errors [expr {$wrong + $missed + $access_errors + $stray}]
    dict set figures reads_checked $reads
    dict set figures same_row_overlaps $overlaps

    # clock to the slowest output that changed
    foreach mark [lsearch -all -inline -index 0 $expect clk2q] {
        lassign $mark - label port start end
        set clock [lmap c [crossings "v(clk[string tolower $port])" $half] {
            if {[lindex $c 1] < 0 || [lindex $c 0] < ($start - 1.0) * 1e-9 || [lindex $c 0] > $end * 1e-9} continue
            lindex $c 0
        }]
        if {![llength $clock]} { fail "no rising clock edge of port $port near $start ns" }
        set edge [lindex $clock 0]
        set slowest ""
        for {set bit 0} {$bit < 8} {incr bit} {
            foreach c [crossings [output $port $bit] $half] {
                set t [lindex $c 0]
                if {$t > $edge && $t < $end * 1e-9 && ($slowest eq "" || $t > $slowest)} { set slowest $t }
            }
        }
        if {$slowest eq ""} { fail "no output of port $port changed after the edge at $start ns" }
        dict set figures clk_to_q_${label}_ns [expr {($slowest - $edge) * 1e9}]
    }

    # wordline pulse width of one access
    foreach mark [lsearch -all -inline -index 0 $expect pulse] {
        lassign $mark - label port start end row
        set hits [lmap p [pulses [wordline $port $row] $half] {
            if {[lindex $p 0] < $start * 1e-9 || [lindex $p 0] >= $end * 1e-9} continue
            set p
        }]
        if {[llength $hits] != 1} { fail "[llength $hits] pulses of [wordline $port $row] between $start and $end ns" }
        lassign [lindex $hits 0] rise fall
        set width($label) [expr {($fall - $rise) * 1e9}]
        dict set figures wl_pulse_${label}_ns $width($label)
    }
    if {[info exists width(diff)] && [info exists width(same)]} {
        dict set figures wl_early_pct [expr {100.0 * (1.0 - $width(diff) / $width(same))}]
    }

    # charge drawn from the supplies over a window
    foreach mark [lsearch -all -inline -index 0 $expect charge] {
        lassign $mark - label start end
        set charge($label) [expr {[delta qvdda $start $end] * 1e15}]
        dict set figures charge_${label}_fc $charge($label)
    }
    if {[info exists charge(diff)] && [info exists charge(forced)]} {
        if {$charge(forced) <= 0} { fail "the forced same-row read drew no charge from VDDA" }
        dict set figures precharge_saving_pct [expr {100.0 * (1.0 - $charge(diff) / $charge(forced))}]
    }
    foreach mark [lsearch -all -inline -index 0 $expect power] {
        lassign $mark - label start end
        set vdda [lindex [need v(vdda)] end]
        set energy [expr {[delta qvdd $start $end] * $vdd + [delta qvdda $start $end] * $vdda}]
        dict set figures supply_uw [expr {$energy / (($end - $start) * 1e-9) * 1e6}]
    }
    foreach mark [lsearch -all -inline -index 0 $expect current] {
        lassign $mark - label start end
        set total [expr {[delta qvdd $start $end] + [delta qvdda $start $end]}]
        dict set figures current_na [expr {$total / (($end - $start) * 1e-9) * 1e9}]
    }
    foreach mark [lsearch -all -inline -index 0 $expect peak] {
        lassign $mark - label start end names
        set highest ""
        foreach name [split $names ,] {
            foreach t [need time] v [need $name] {
                if {$t < $start * 1e-9 || $t > $end * 1e-9} continue
                if {$highest eq "" || $v > $highest} { set highest $v }
            }
        }
        if {$highest eq ""} { fail "no sample of $names between $start and $end ns" }
        dict set figures ${label}_mv [expr {$highest * 1e3}]
    }

    # column 0's bitline split at the first rise of sense enable, the lowest of each label
    foreach mark [lsearch -all -inline -index 0 $expect split] {
        lassign $mark - label port start end bit
        set p [string tolower $port]
        set enable [lmap c [crossings "v(xdut.xport$p.se)" $half] {
            if {[lindex $c 1] < 0 || [lindex $c 0] < $start * 1e-9 || [lindex $c 0] >= $end * 1e-9} continue
            lindex $c 0
        }]
        if {![llength $enable]} { fail "sense enable of port $port never rises between $start and $end ns" }
        set when [lindex $enable 0]
        set true [value_at "v(xdut.bl${p}0)" $when]
        set complement [value_at "v(xdut.bl${p}b0)" $when]
        set split [expr {($bit ? $true - $complement : $complement - $true) * 1e3}]
        if {![dict exists $figures split_${label}_mv] || $split < [dict get $figures split_${label}_mv]} {
            dict set figures split_${label}_mv $split
        }
    }

    # tracking time from the wordline's rise to sense enable's, and the bitline's slope as the wordline closes
    # The slope is taken over the 50 ps before the wordline falls through 90 % of VDD, because sense enable
    # follows the wordline's fall and the line has stopped by then. A longer tracking time keeps the
    # wordline open longer at this rate.
    foreach mark [lsearch -all -inline -index 0 $expect track] {
        lassign $mark - label port start end row bit
        set p [string tolower $port]
        set line [wordline $port $row]
        set rises [lmap c [crossings $line $half] {
            if {[lindex $c 1] < 0 || [lindex $c 0] < $start * 1e-9 || [lindex $c 0] >= $end * 1e-9} continue
            lindex $c 0
        }]
        set enable [lmap c [crossings "v(xdut.xport$p.se)" $half] {
            if {[lindex $c 1] < 0 || [lindex $c 0] < $start * 1e-9 || [lindex $c 0] >= $end * 1e-9} continue
            lindex $c 0
        }]
        if {![llength $rises]} { fail "$line never rises between $start and $end ns" }
        if {![llength $enable]} { fail "sense enable of port $port never rises between $start and $end ns" }
        set rise [lindex $rises 0]
        set when [lindex $enable 0]
        if {$when <= $rise} { fail "sense enable of port $port rises before $line between $start and $end ns" }
        dict set figures track_${label}_ps [expr {($when - $rise) * 1e12}]

        set closing [lmap c [crossings $line [expr {0.9 * $vdd}]] {
            if {[lindex $c 1] > 0 || [lindex $c 0] <= $rise || [lindex $c 0] >= $end * 1e-9} continue
            lindex $c 0
        }]
        if {![llength $closing]} { fail "$line never falls between $start and $end ns" }
        set shut [lindex $closing 0]
        set falling [expr {$bit ? "v(xdut.bl${p}b0)" : "v(xdut.bl${p}0)"}]
        set before [value_at $falling [expr {$shut - 50e-12}]]
        set after [value_at $falling $shut]
        if {$before eq "" || $after eq ""} { fail "$falling is not in the run 50 ps before [expr {$shut * 1e9}] ns" }
        dict set figures slope_${label}_mv_ps [expr {($before - $after) * 1e3 / 50.0}]
    }

    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

main $argv
