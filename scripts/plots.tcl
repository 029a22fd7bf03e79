#!/usr/bin/env tclsh
# Darter-Bank datasheet curves

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts csv.tcl]

# chart frame in pixels
set width 520
set height 340
set left 70
set right 20
set top 44
set bottom 56
set colours {#1f4e9c #d9822b}

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

# rows of a CSV file as dicts by header name
proc read_csv {path wanted} {
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set header [split [string trim [gets $in]] ,]
    foreach name $wanted {
        if {$name ni $header} { fail "$path has no column $name" }
    }
    set rows {}
    set number 1
    while {[gets $in line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv_fields [string trim $line] "$path line $number"]
        if {[llength $fields] != [llength $header]} { fail "$path line $number has [llength $fields] fields, not [llength $header]" }
        set row [dict create]
        foreach name $header field $fields { dict set row $name $field }
        lappend rows $row
    }
    close $in
    if {![llength $rows]} { fail "$path holds no data" }
    return $rows
}

# round axis steps of 1, 2 or 5 times a power of ten
proc ticks {low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} { set span [expr {abs($high) > 0 ? abs($high) : 1.0}] }
    set raw [expr {$span / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} break
    }
    set first [expr {floor($low / $step) * $step}]
    set last [expr {ceil($high / $step - 1e-9) * $step}]
    set marks {}
    for {set value $first} {$value <= $last + $step / 2} {set value [expr {$value + $step}]} {
        lappend marks [expr {abs($value) < $step * 1e-9 ? 0.0 : $value}]
    }
    return $marks
}

proc quote {text} { string map {' \\'} $text }

# frame, grid, axis labels and title; returns the scale procs' arguments
proc frame {mvg title xlabel ylabel xmarks ymarks {xnames {}}} {
    global width height left right top bottom font
    upvar $mvg out
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    append out "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
    append out "font '$font'\nstroke-antialias 1\ntext-antialias 1\n"

    # draw the grid and tick labels
    set ylow [lindex $ymarks 0]
    set yhigh [lindex $ymarks end]
    foreach value $ymarks {
        set y [expr {$y0 - ($value - $ylow) / ($yhigh - $ylow) * ($y0 - $y1)}]
        append out [format "stroke '#dddddd'\nstroke-width 1\nline %d,%.1f %d,%.1f\n" $x0 $y $x1 $y]
        append out [format "stroke none\nfill black\nfont-size 11\ntext-anchor end\ntext %d,%.1f '%s'\n" [expr {$x0 - 6}] [expr {$y + 4}] [format %.6g $value]]
    }
    if {[llength $xnames]} {
        set count [llength $xnames]
        foreach name $xnames i [lsearch -all $xnames *] {
            set x [expr {$x0 + ($i + 0.5) * ($x1 - $x0) / $count}]
            append out [format "stroke none\nfill black\nfont-size 11\ntext-anchor middle\ntext %.1f,%d '%s'\n" $x [expr {$y0 + 16}] [quote $name]]
        }
    } else {
        set xlow [lindex $xmarks 0]
        set xhigh [lindex $xmarks end]
        foreach value $xmarks {
            set x [expr {$x0 + ($value - $xlow) / ($xhigh - $xlow) * ($x1 - $x0)}]
            append out [format "stroke '#dddddd'\nstroke-width 1\nline %.1f,%d %.1f,%d\n" $x $y0 $x $y1]
            append out [format "stroke none\nfill black\nfont-size 11\ntext-anchor middle\ntext %.1f,%d '%s'\n" $x [expr {$y0 + 16}] [format %.6g $value]]
        }
    }
    append out [format "fill none\nstroke black\nstroke-width 1\nrectangle %d,%d %d,%d\n" $x0 $y1 $x1 $y0]

    # name the axes and the chart
    append out [format "stroke none\nfill black\nfont-size 12\ntext-anchor middle\ntext %.1f,%d '%s'\n" [expr {($x0 + $x1) / 2.0}] [expr {$height - 14}] [quote $xlabel]]
    append out [format "push graphic-context\ntranslate 18,%.1f\nrotate -90\ntext 0,0 '%s'\npop graphic-context\n" [expr {($y0 + $y1) / 2.0}] [quote $ylabel]]
    append out [format "font-size 14\ntext %.1f,24 '%s'\n" [expr {$width / 2.0}] [quote $title]]
    list $x0 $x1 $y0 $y1
}

proc legend {mvg entries x y} {
    upvar $mvg out
    foreach entry $entries {
        lassign $entry colour text dashes
        if {$dashes ne ""} { append out "stroke-dasharray $dashes\n" }
        append out [format "stroke '%s'\nstroke-width 2\nline %d,%d %d,%d\n" $colour $x [expr {$y - 4}] [expr {$x + 20}] [expr {$y - 4}]]
        if {$dashes ne ""} { append out "stroke-dasharray none\n" }
        append out [format "stroke none\nfill black\nfont-size 11\ntext-anchor start\ntext %d,%d '%s'\n" [expr {$x + 26}] $y [quote $text]]
        incr y 16
    }
}

# write the picture through ImageMagick as an 8-bit PNG
proc render {mvg output} {
    global root width height
    set name [file rootname [file tail $output]]
    set scratch [file join $root build plots $name.mvg]
    file mkdir [file dirname $scratch] [file dirname $output]
    set out [open $scratch w]
    puts -nonewline $out $mvg
    close $out
    if {[catch {exec convert -size ${width}x$height mvg:$scratch -strip PNG8:$output} message]} {
        fail "convert failed on $scratch: $message"
    }
    puts "plots: wrote $output ([file size $output] bytes)"
}

proc energy {path output} {
    global colours
    set rows [read_csv $path {sweep same_row_share energy_pj_per_read bitline_energy_pj_per_read reads}]
    set sweeps {}
    foreach row $rows {
        set sweep [dict get $row sweep]
        set share [number [dict get $row same_row_share] "$path same_row_share"]
        if {$share < 0 || $share > 1} { fail "$path: same-row share $share is outside 0 to 1" }
        set reads [dict get $row reads]
        if {![string is entier -strict $reads] || $reads < 1} { fail "$path: '$reads' reads is no positive count" }
        if {$sweep ni $sweeps} { lappend sweeps $sweep }
        lappend points($sweep) [list $share [number [dict get $row energy_pj_per_read] "$path energy_pj_per_read"] \
            [number [dict get $row bitline_energy_pj_per_read] "$path bitline_energy_pj_per_read"]]
    }
    set all [concat {*}[lmap sweep $sweeps {set points($sweep)}]]
    if {[llength $all] < 2} { fail "$path holds [llength $all] point, not at least 2" }
    set highest [tcl::mathfunc::max {*}[lmap p $all {lindex $p 1}] {*}[lmap p $all {lindex $p 2}]]
    set ymarks [ticks 0 $highest]
    set xmarks [ticks 0 1]
    set mvg ""
    lassign [frame mvg "Energy per read against same-row share" "Share of reads with both wordlines on one row" "Energy per read (pJ)" $xmarks $ymarks] x0 x1 y0 y1
    set yhigh [lindex $ymarks end]

    # draw both energies of each sweep, a solid line for the first sweep and a dashed one for the next
    set entries {}
    foreach sweep $sweeps dashes {{} {5 3} {2 2}} {
        if {$sweep eq ""} break
        foreach column {1 2} colour $colours name {"both supplies" "bitline precharge"} {
            set line {}
            foreach p [lsort -real -index 0 $points($sweep)] {
                set x [expr {$x0 + [lindex $p 0] * ($x1 - $x0)}]
                set y [expr {$y0 - [lindex $p $column] / $yhigh * ($y0 - $y1)}]
                lappend line [format %.1f,%.1f $x $y]
            }
            if {$dashes ne ""} { append mvg "stroke-dasharray $dashes\n" }
            append mvg "fill none\nstroke '$colour'\nstroke-width 2\npolyline [join $line { }]\n"
            if {$dashes ne ""} { append mvg "stroke-dasharray none\n" }
            foreach xy $line {
                lassign [split $xy ,] x y
                append mvg [format "fill '%s'\nstroke none\ncircle %s %.1f,%.1f\n" $colour $xy [expr {$x + 3}] $y]
            }
            lappend entries [list $colour "$name, $sweep MHz" $dashes]
        }
    }
    legend mvg $entries [expr {$x0 + 12}] [expr {$y0 - 16 * [llength $entries] - 8}]
    render $mvg $output
}

proc split_corners {path output} {
    global colours
    set rows [read_csv $path {row where value}]
    set corners {}
    foreach row $rows {
        set name [dict get $row row]
        if {$name ni {split_diff split_same}} continue
        set corner [dict get $row where]
        set value($name,$corner) [number [dict get $row value] "$path $name at $corner"]
        if {$corner ni $corners} { lappend corners $corner }
    }
    if {![llength $corners]} { fail "$path has no split_diff or split_same row" }
    foreach corner $corners {
        foreach name {split_diff split_same} {
            if {![info exists value($name,$corner)]} { fail "$path has no $name at $corner" }
        }
    }
    set highest [tcl::mathfunc::max 100 {*}[lmap key [array names value] {set value($key)}]]
    set ymarks [ticks 0 $highest]
    set mvg ""
    lassign [frame mvg "Bitline split at sense enable" "Corner" "Split (mV)" {} $ymarks $corners] x0 x1 y0 y1
    set yhigh [lindex $ymarks end]

    # draw a pair of bars a corner
    set slot [expr {($x1 - $x0) / double([llength $corners])}]
    foreach corner $corners i [lsearch -all $corners *] {
        foreach name {split_diff split_same} colour $colours k {0 1} {
            set left [expr {$x0 + $i * $slot + $slot * (0.18 + 0.32 * $k)}]
            set top [expr {$y0 - $value($name,$corner) / $yhigh * ($y0 - $y1)}]
            append mvg [format "fill '%s'\nstroke none\nrectangle %.1f,%.1f %.1f,%d\n" $colour $left $top [expr {$left + 0.3 * $slot}] $y0]
            append mvg [format "fill black\nfont-size 10\ntext-anchor middle\ntext %.1f,%.1f '%.0f'\n" [expr {$left + 0.15 * $slot}] [expr {$top - 4}] $value($name,$corner)]
        }
    }

    # mark the 100 mV floor
    set floor [expr {$y0 - 100.0 / $yhigh * ($y0 - $y1)}]
    append mvg [format "fill none\nstroke '#b00020'\nstroke-width 1.5\nstroke-dasharray 6 4\nline %d,%.1f %d,%.1f\nstroke-dasharray none\n" $x0 $floor $x1 $floor]
    legend mvg [list [list [lindex $colours 0] "different row"] [list [lindex $colours 1] "same row"] \
        [list #b00020 "100 mV floor" {6 4}]] [expr {$x1 - 120}] [expr {$y1 + 18}]
    render $mvg $output
}

proc main {argv} {
    global root font
    if {[llength $argv] != 3 || [lindex $argv 0] ni {energy split}} { fail "usage: plots.tcl energy|split CSV OUTPUT.png" }
    lassign $argv kind path output

    # refuse a picture outside doc/plots or build/plots
    set target [file normalize $output]
    set places [list [file join $root doc plots]/ [file join $root build plots]/]
    if {[file extension $target] ne ".png" || ![llength [lmap place $places { if {[string first $place $target] == 0} { set place } else continue }]]} {
        fail "a plot is written only as a .png under doc/plots or build/plots, not to $output"
    }

    # find a font for ImageMagick, whose own default may be missing
    if {[catch {exec fc-match -f %{file} sans} font] || ![file exists $font]} { fail "no sans font found by fc-match" }

    switch -- $kind {
        energy { energy $path $target }
        split { split_corners $path $target }
    }
}

main $argv
