#!/usr/bin/env tclsh
# Darter-Bank array netlist

set rows 16
set columns 8
# Port A's tracking rows, k = 2. With k = 3 the tracking time was too short against the controller's
# fixed delay. Port A's tracking wordlines enter from below and port B's from above, so port B takes
# the mirror rows, and both keep one row between them and the dummy row at the edge.
set replica_rows {1 2}
# the layout script reads the tracking rows from the line above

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
# Put a row of data-tied cells with grounded gates at each edge. They give the edge rows the same
# neighbours as the rest, and they load every bitline and tracking bitline alike.
puts $out "* Dummy rows at the bottom and top edges, gates grounded"
foreach edge {bottom top} {
    for {set c 0} {$c < $columns} {incr c} {
        puts $out "Xedge_${edge}_c${c} VSS VSS BLA$c BLAB$c BLB$c BLBB$c VDDA VSS darter_replica"
    }
}
puts $out ""

# one replica column: k tracking cells on the tracking wordlines, the rest dummies with grounded gates
proc replica_column {out rows replica_rows tag gates bitlines} {
    puts $out "* Replica column [string toupper $tag], tracking rows [join $replica_rows {, }], dummies grounded"
    for {set index -1} {$index <= $rows} {incr index} {
        set tag_row [expr {$index < 0 ? "bottom" : ($index >= $rows ? "top" : "r$index")}]
        set wordlines [expr {$index in $replica_rows ? $gates : {VSS VSS}}]
        puts $out "Xreplica_${tag}_$tag_row [join $wordlines] [join $bitlines] VDDA VSS darter_replica"
    }
    puts $out ""
}
set replica_rows_b {}
foreach r $replica_rows { lappend replica_rows_b [expr {$rows - 1 - $r}] }
set replica_rows_b [lsort -integer $replica_rows_b]
replica_column $out $rows $replica_rows a {TWLA_A TWLA_B} {TBLA RA_BLAB RA_BLB RA_BLBB}
replica_column $out $rows $replica_rows_b b {TWLB_A TWLB_B} {RB_BLA RB_BLAB TBLB RB_BLBB}
puts $out ".ends darter_array"
close $out
puts "wrote spice/darter_array.sp ([expr {($rows + 2) * ($columns + 2)}] cells, tracking rows $replica_rows and $replica_rows_b)"
