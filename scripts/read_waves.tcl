#!/usr/bin/env tclsh
# Darter-Bank read waveforms

set root [file dirname [file dirname [file normalize [info script]]]]

# picture and panel sizes in pixels
set panel_width 330
set height 300
set left 56
set gap 24
set right 12
set top 40
set bottom 84
set traces {
    {clock CLK #9a9a9a}
    {wordline WL #1f4e9c}
    {v(xdut.tbla) TBL #2e9c4a}
    {v(xdut.bla1) BL #d9822b}
    {v(xdut.blab1) BLB #b00020}
    {v(xdut.xporta.se) SE #7b3fa0}
    {v(qa1) Q #000000}
}

proc fail {message} {
    puts stderr "read_waves.tcl: $message"
    exit 1
}

# read ngspice's wrdata table into columns by vector name
proc read_table {path} {
    global column
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set names [regexp -all -inline {\S+} [gets $in]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} { fail "$path has no header of vector names" }
    foreach name $names { set column($name) {} }
    set count 0
    set last ""
    while {[gets $in line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} continue
        set number [expr {$count + 2}]
        if {[llength $values] != [llength $names]} { fail "$path line $number has [llength $values] values, not [llength $names]" }
        foreach name $names value $values {
            if {![string is double -strict $value]} { fail "$path line $number: '$value' is no number" }
            lappend column($name) $value
        }
        set time [lindex $values 0]
        if {$last ne "" && $time <= $last} { fail "$path line $number: time does not increase" }
        set last $time
        incr count
    }
    close $in
    if {$count < 2} { fail "$path holds no waveform" }
}

proc need {name} {
    global column
    if {![info exists column($name)]} { fail "the table has no column $name" }
    return $column($name)
}

# first crossing of a level inside a window, by linear interpolation; direction rise, fall or any
proc crossing {name level start stop direction} {
    global column
    set times $column(time)
    set values [need $name]
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $t > $start && $previous_time < $stop} {
            set up [expr {$previous_value < $level && $v >= $level}]
            set down [expr {$previous_value > $level && $v <= $level}]
            if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
                set when [expr {$previous_time + ($level - $previous_value) / ($v - $previous_value) * ($t - $previous_time)}]
                if {$when >= $start && $when <= $stop} { return $when }
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return ""
}

# value at a time, by linear interpolation
proc value_at {name when} {
    global column
    set times $column(time)
    set values [need $name]
    if {$when < [lindex $times 0] || $when > [lindex $times end]} { fail "$when s lies outside the table" }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}
}

# Times of one read from the clock's half-supply crossing, and the split at sense enable. Q may hold its
# level when the word read equals the last one, so its crossing is optional.
proc read_figures {label start span wordline} {
    set stop [expr {$start + $span}]
    set half [expr {[value_at v(vdd) $start] / 2.0}]
    if {$half <= 0.1} { fail "$label: the supply is [expr {2 * $half}] V at $start s" }
    set figures [dict create]
    foreach {key name direction} [list clock v(clka) rise wordline $wordline rise enable v(xdut.xporta.se) rise] {
        set when [crossing $name $half $start $stop $direction]
        if {$when eq ""} { fail "$label: $name does not rise through half supply between $start and $stop s" }
        dict set figures $key $when
    }
    set clock [dict get $figures clock]
    set enable [dict get $figures enable]
    if {[dict get $figures wordline] <= $clock || $enable <= [dict get $figures wordline]} {
        fail "$label: the clock, the wordline and sense enable do not rise in that order"
    }
    dict set figures split_mv [expr {1000.0 * abs([value_at v(xdut.bla1) $enable] - [value_at v(xdut.blab1) $enable])}]
    dict set figures output [crossing v(qa1) $half $enable $stop any]
    return $figures
}

proc quote {text} { string map {' \\'} $text }

# one panel: grid, traces and the figures of its read
proc panel {mvg index label start span wordline figures ceiling} {
    global panel_width height left gap top bottom traces column
    upvar $mvg out
    set x0 [expr {$left + $index * ($panel_width + $gap)}]
    set x1 [expr {$x0 + $panel_width}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    set stop [expr {$start + $span}]

    # draw the grid, a line each 0.5 ns and 0.3 V
    for {set k 0} {$k * 0.5e-9 <= $span + 1e-15} {incr k} {
        set x [expr {$x0 + $k * 0.5e-9 / $span * $panel_width}]
        append out [format "stroke '#dddddd'\nstroke-width 1\nline %.1f,%d %.1f,%d\n" $x $y0 $x $y1]
        append out [format "stroke none\nfill black\nfont-size 10\ntext-anchor middle\ntext %.1f,%d '%.1f'\n" $x [expr {$y0 + 14}] [expr {$k * 0.5}]]
    }
    for {set k 0} {$k * 0.3 <= $ceiling + 1e-9} {incr k} {
        set y [expr {$y0 - $k * 0.3 / $ceiling * ($y0 - $y1)}]
        append out [format "stroke '#dddddd'\nstroke-width 1\nline %d,%.1f %d,%.1f\n" $x0 $y $x1 $y]
        if {$index == 0} {
            append out [format "stroke none\nfill black\nfont-size 10\ntext-anchor end\ntext %d,%.1f '%.1f'\n" [expr {$x0 - 5}] [expr {$y + 3}] [expr {$k * 0.3}]]
        }
    }
    append out [format "fill none\nstroke black\nstroke-width 1\nrectangle %d,%d %d,%d\n" $x0 $y1 $x1 $y0]

    # draw each trace inside the window
    foreach trace $traces {
        lassign $trace name text colour
        if {$name eq "clock"} { set name v(clka) }
        if {$name eq "wordline"} { set name $wordline }
        set points {}
        foreach t $column(time) v [need $name] {
            if {$t < $start || $t > $stop} continue
            set x [expr {$x0 + ($t - $start) / $span * $panel_width}]
            set y [expr {$y0 - max(0.0, min($v, $ceiling)) / $ceiling * ($y0 - $y1)}]
            lappend points [format %.1f,%.1f $x $y]
        }
        if {[llength $points] < 2} { fail "$label: fewer than two samples of $name between $start and $stop s" }
        append out "fill none\nstroke '$colour'\nstroke-width 1.5\npolyline [join $points { }]\n"
    }

    # name the panel and give its figures
    set clock [dict get $figures clock]
    set text [format "WL %.0f ps, SE %.0f ps, split %.0f mV" [expr {([dict get $figures wordline] - $clock) * 1e12}] \
        [expr {([dict get $figures enable] - $clock) * 1e12}] [dict get $figures split_mv]]
    append out [format "stroke none\nfill black\nfont-size 12\ntext-anchor middle\ntext %.1f,%d '%s'\n" [expr {($x0 + $x1) / 2.0}] [expr {$top - 22}] [quote $label]]
    append out [format "font-size 10\ntext %.1f,%d '%s'\n" [expr {($x0 + $x1) / 2.0}] [expr {$top - 8}] [quote $text]]
    append out [format "font-size 11\ntext %.1f,%d 'ns after %.2f ns'\n" [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 30}] [expr {$start * 1e9}]]
}

proc main {argv} {
    global root panel_width height left gap right bottom traces
    if {[llength $argv] < 3} { fail "usage: read_waves.tcl WAVES OUTPUT.png LABEL,START_NS,SPAN_NS,WORDLINE ..." }
    set output [lindex $argv 1]
    set panels [lrange $argv 2 end]

    # refuse a picture outside doc/plots or build/plots
    set target [file normalize $output]
    set inside 0
    foreach place [list [file join $root doc plots] [file join $root build plots]] {
        if {[string first $place/ $target] == 0} { set inside 1 }
    }
    if {[file extension $target] ne ".png" || !$inside} { fail "a plot is written only as a .png under doc/plots or build/plots, not to $output" }
    if {[catch {exec fc-match -f %{file} sans} font] || ![file exists $font]} { fail "no sans font found by fc-match" }

    puts "read_waves: reading [lindex $argv 0]"
    read_table [lindex $argv 0]

    # measure each read first, so a bad window draws nothing
    set ceiling 0.0
    set reads {}
    foreach spec $panels {
        set fields [split $spec ,]
        if {[llength $fields] != 4} { fail "panel '$spec' is not LABEL,START_NS,SPAN_NS,WORDLINE" }
        lassign $fields label start span wordline
        foreach value [list $start $span] {
            if {![string is double -strict $value]} { fail "panel '$spec': '$value' is no number" }
        }
        if {$span <= 0} { fail "panel '$spec' has no span" }
        set start [expr {$start * 1e-9}]
        set span [expr {$span * 1e-9}]
        set figures [read_figures $label $start $span $wordline]
        set clock [dict get $figures clock]
        set output_ps [expr {[dict get $figures output] eq "" ? "holds" : [format %.1f [expr {([dict get $figures output] - $clock) * 1e12}]]}]
        puts [format "read_waves: %s: wordline %.1f ps, sense enable %.1f ps, split %.1f mV, Q %s" $label \
            [expr {([dict get $figures wordline] - $clock) * 1e12}] [expr {([dict get $figures enable] - $clock) * 1e12}] \
            [dict get $figures split_mv] $output_ps]
        lappend reads [list $label $start $span $wordline $figures]
        set ceiling [expr {max($ceiling, 2.0 * [value_at v(vdd) $start])}]
    }
    set ceiling [expr {ceil($ceiling / 2.0 / 0.3) * 0.3}]

    # draw the panels side by side with one legend below
    set width [expr {$left + [llength $reads] * ($panel_width + $gap) - $gap + $right}]
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\nfont '$font'\n"
    foreach read $reads index [lsearch -all $reads *] {
        panel mvg $index {*}$read $ceiling
    }
    append mvg [format "push graphic-context\nstroke none\nfill black\nfont-size 11\ntranslate 14,%.1f\nrotate -90\ntext-anchor middle\ntext 0,0 'V'\npop graphic-context\n" [expr {($height - $bottom + 40) / 2.0}]]
    set x $left
    set y [expr {$height - 16}]
    foreach trace $traces {
        lassign $trace name text colour
        append mvg [format "stroke '%s'\nstroke-width 2\nline %d,%d %d,%d\n" $colour $x [expr {$y - 4}] [expr {$x + 18}] [expr {$y - 4}]]
        append mvg [format "stroke none\nfill black\nfont-size 11\ntext-anchor start\ntext %d,%d '%s'\n" [expr {$x + 22}] $y $text]
        incr x 70
    }

    # write the picture through ImageMagick as an 8-bit PNG
    set scratch [file join $root build plots [file rootname [file tail $target]].mvg]
    file mkdir [file dirname $scratch] [file dirname $target]
    set out [open $scratch w]
    puts -nonewline $out $mvg
    close $out
    if {[catch {exec convert -size ${width}x$height mvg:$scratch -strip PNG8:$target} message]} {
        fail "convert failed on $scratch: $message"
    }
    puts "read_waves: wrote $output ([file size $target] bytes)"
}

main $argv
