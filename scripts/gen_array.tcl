#!/usr/bin/env tclsh
# Darter-Bank array netlists

set rows 16
set columns 8
# k = 2: with k = 3 the tracking time was too short against the controller's fixed delay
set replica_rows {0 1}

# Wire-load estimate. The SG13G2 cell is taken as 3.4 um wide and 1.6 um tall
# (the reference's 90 nm cell is 2.58 um x 1.14 um). Each column carries seven
# Metal2 tracks at minimum pitch and shares a VSS shield with each neighbouring
# column, so a bitline sees a supply track or the other port's line on each side.
set cell_width_um 3.4
set cell_height_um 1.6
set lateral_ff_per_um 0.20
set vertical_ff_per_um 0.05
set residual_ff_per_um 0.02
set wordline_ff_per_um 0.20
set tracking_wordline_ff_per_um 0.20

# Track order of an even column position, left to right. Odd positions are
# mirrored, and a VSS shield lies between adjacent columns: without it a
# checkerboard read put every reference line beside the neighbour's falling line
# and cost 35 to 45 % of the split.
set track_order {BLA VSS BLB VDDA BLBB VSS BLAB}

proc port_list {rows columns} {
    set ports {}
    for {set r 0} {$r < $rows} {incr r} { lappend ports WLA$r }
    for {set r 0} {$r < $rows} {incr r} { lappend ports WLB$r }
    for {set c 0} {$c < $columns} {incr c} {
        lappend ports BLA$c BLAB$c BLB$c BLBB$c
    }
    lappend ports TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB
    lappend ports TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB
    lappend ports VDDA VSS
    return $ports
}

proc wrap_line {prefix words} {
    set lines {}
    set line $prefix
    foreach word $words {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines \n]
}

proc femto {value} {
    return [format "%.3gf" $value]
}

set ports [port_list $rows $columns]
set generated "* Written by scripts/gen_array.tcl (make arrays). Edit the script, not this file."

# Write the array
set out [open spice/darter_array.sp w]
puts $out "* Darter-Bank bitcell array"
puts $out $generated
puts $out ""
puts $out [wrap_line ".subckt darter_array" $ports]
puts $out ""
puts $out "* Main cells, row r and column c"
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        puts $out "Xcell_r${r}_c${c} WLA$r WLB$r BLA$c BLAB$c BLB$c BLBB$c VDDA VSS darter_bitcell"
    }
}
puts $out ""
# one replica column: k tracking cells on the tracking wordlines, the rest dummies with grounded gates
proc replica_column {out rows replica_rows tag gates bitlines} {
    puts $out "* Replica column [string toupper $tag], tracking cells on [join $gates { and }], dummies grounded"
    for {set r 0} {$r < $rows} {incr r} {
        set wordlines [expr {$r in $replica_rows ? $gates : {VSS VSS}}]
        puts $out "Xreplica_${tag}_r$r [join $wordlines] [join $bitlines] VDDA VSS darter_replica"
    }
    puts $out ""
}
replica_column $out $rows $replica_rows a {TWLA_A TWLA_B} {TBLA RA_BLAB RA_BLB RA_BLBB}
replica_column $out $rows $replica_rows b {TWLB_A TWLB_B} {RB_BLA RB_BLAB TBLB RB_BLBB}
puts $out ".ends darter_array"
close $out
puts "wrote spice/darter_array.sp ([expr {$rows * ($columns + 2)}] cells)"

# Name the tracks across the array
set positions {}
lappend positions [dict create BLA TBLA BLAB RA_BLAB BLB RA_BLB BLBB RA_BLBB]
lappend positions [dict create BLA RB_BLA BLAB RB_BLAB BLB TBLB BLBB RB_BLBB]
for {set c 0} {$c < $columns} {incr c} {
    lappend positions [dict create BLA BLA$c BLAB BLAB$c BLB BLB$c BLBB BLBB$c]
}
set tracks {}
set position 0
foreach names $positions {
    lappend tracks VSS
    set order $track_order
    if {$position % 2} { set order [lreverse $order] }
    foreach track $order {
        if {[dict exists $names $track]} {
            lappend tracks [dict get $names $track]
        } else {
            lappend tracks $track
        }
    }
    incr position
}
lappend tracks VSS

# Size the capacitors
set bitline_um [expr {$rows * $cell_height_um}]
set wordline_um [expr {[llength $positions] * $cell_width_um}]
set lateral [expr {$lateral_ff_per_um * $bitline_um}]
set vertical [expr {$vertical_ff_per_um * $bitline_um}]
set residual [expr {$residual_ff_per_um * $bitline_um}]
set wordline [expr {$wordline_ff_per_um * $wordline_um}]
set tracking_wordline [expr {$tracking_wordline_ff_per_um * $bitline_um}]

# Sum each line's capacitance to ground, collect couplings
set supplies {VSS VDDA}
set ground [dict create]
set couplings {}
set residuals {}
set count [llength $tracks]
for {set i 0} {$i < $count} {incr i} {
    set net [lindex $tracks $i]
    if {$net in $supplies} continue
    dict incr ground $net 0
    set total [expr {[dict get $ground $net] + $vertical}]
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {[lindex $tracks $j] in $supplies} {
            set total [expr {$total + $lateral}]
        }
    }
    dict set ground $net $total
    set right [lindex $tracks [expr {$i + 1}]]
    if {$right ne "" && $right ni $supplies} {
        lappend couplings $net $right
    }
    set beyond [lindex $tracks [expr {$i + 2}]]
    if {$right in $supplies && $beyond ne "" && $beyond ni $supplies} {
        lappend residuals $net $beyond
    }
}

# Write the loaded array
set out [open spice/darter_array_load.sp w]
puts $out "* Darter-Bank array with estimated wire loads"
puts $out $generated
puts $out "*"
puts $out "* The loads assume a $cell_width_um um x $cell_height_um um cell. Bitlines are Metal2, [format %.1f $bitline_um] um long,"
puts $out "* with $lateral_ff_per_um fF/um to each neighbouring track, $vertical_ff_per_um fF/um to the layers above and below,"
puts $out "* and $residual_ff_per_um fF/um to the line beyond a supply track. Supply tracks count as ground."
puts $out "* Track order, left to right (replica A, replica B, columns 0 to 7, VSS strips at both edges):"
set text [join $tracks " "]
while {[string length $text] > 0} {
    set cut [string length $text]
    if {$cut > 96} { set cut [string last " " $text 96] }
    puts $out "*   [string range $text 0 [expr {$cut - 1}]]"
    set text [string trimleft [string range $text $cut end]]
}
puts $out "* Wordlines run [format %.0f $wordline_um] um across both replica columns at $wordline_ff_per_um fF/um, and tracking"
puts $out "* wordlines run the height of the replica column at $tracking_wordline_ff_per_um fF/um."
puts $out ""
puts $out [wrap_line ".subckt darter_array_load" $ports]
puts $out [wrap_line "xarray" [concat $ports darter_array]]
set index 1

puts $out ""
puts $out "* Bitlines to ground"
foreach net [dict keys $ground] {
    puts $out "XC$index $net VSS cparasitic C=[femto [dict get $ground $net]]"
    incr index
}

puts $out ""
puts $out "* Lines on adjacent tracks"
foreach {a b} $couplings {
    puts $out "XC$index $a $b cparasitic C=[femto $lateral]"
    incr index
}

puts $out ""
puts $out "* Lines across a supply track"
foreach {a b} $residuals {
    puts $out "XC$index $a $b cparasitic C=[femto $residual]"
    incr index
}

puts $out ""
puts $out "* Wordlines"
foreach port {WLA WLB} {
    for {set r 0} {$r < $rows} {incr r} {
        puts $out "XC$index $port$r VSS cparasitic C=[femto $wordline]"
        incr index
    }
}

puts $out ""
puts $out "* Tracking wordlines"
foreach net {TWLA_A TWLA_B TWLB_A TWLB_B} {
    puts $out "XC$index $net VSS cparasitic C=[femto $tracking_wordline]"
    incr index
}

puts $out ""
puts $out ".ends darter_array_load"
close $out
puts "wrote spice/darter_array_load.sp ([expr {$index - 1}] capacitors)"
