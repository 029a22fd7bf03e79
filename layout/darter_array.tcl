# Darter-Bank array layout

# Refuse an output folder outside build/
set out_dir build/layout
if {[info exists ::env(DARTER_LAYOUT_DIR)]} { set out_dir $::env(DARTER_LAYOUT_DIR) }
set normal [file normalize $out_dir]
set build [file normalize build]
if {[string first "$build/" "$normal/"] != 0 || $normal eq $build} {
    puts stderr "darter_array.tcl: output folder $out_dir is not under build/"
    quit -noprompt
}
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir darter_*.mag] { file delete $old }
addpath $out_dir

# Read the tracking rows from the array generator
set generator [open scripts/gen_array.tcl]
set source [read $generator]
close $generator
if {![regexp -line {^set replica_rows \{([0-9 ]*)\}} $source -> replica_rows]} {
    puts stderr "darter_array.tcl: no replica_rows in scripts/gen_array.tcl"
    quit -noprompt
}
set rows 16
set columns 8
puts "darter_array.tcl: tracking rows $replica_rows (k = [llength $replica_rows])"

# Set the pitches (um). Rows alternate upside down so that neighbours share the
# VSS rail and the wordline band, and odd columns are mirrored left to right.
set cell_w 4.78
set cell_h 3.46
set replica_w 8.20
set twl_x {5.60 7.20}
set tie_w 1.60

# Set the landing column: the x of the WLA and WLB stacks, the y of their
# pads and the y of their Metal4 lines. WLB's line drops to the rail, so the
# two ports' lines of a row cross the replica column 2 um apart; at the pads'
# 0.48 um pitch they coupled 4 fF more than the wordline band.
set land_w 1.80
set land_x {0.55 1.25}
set land_y {2.78 2.30}
set land_line_y {2.78 0.60}

# Set the wordline band (y of each line's lower edge). WLB sits 0.21 um below
# WLA, the most that the bitline landing pads under it allow.
set wla_y 3.14
set wlb_y 2.77

drc off

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc sticky_label {text layer x y} {
    box $x $y $x $y
    label $text center $layer
    select area label
    setlabel sticky true
    setlabel layer $layer
    select clear
}

# Draw a diffusion strip with a 0.30 um contact pad at each x in pads
proc strip {diff contact x1 x2 ymid w pads} {
    set h [expr {$w / 2.0}]
    rect $diff $x1 [expr {$ymid - $h}] $x2 [expr {$ymid + $h}]
    foreach x $pads {
        rect $diff [expr {$x - 0.15}] [expr {$ymid - 0.15}] [expr {$x + 0.15}] [expr {$ymid + 0.15}]
        rect $contact [expr {$x - 0.08}] [expr {$ymid - 0.08}] [expr {$x + 0.08}] [expr {$ymid + 0.08}]
    }
}

# Land a Metal1 pad on a Metal2 track
proc via1_at {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.11}]
}

# Land a Metal1 pad on a Metal3 track through a stacked Metal2 pad
proc via2_at {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Land a Metal1 pad on Metal4 through stacked Metal2 and Metal3 pads. The
# Metal2 and Metal3 pads hold their minimum area alone.
proc via3_at {x y} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Draw the devices shared by the bitcell and the replica cell
proc draw_core {width tie} {
    global cell_h wlb_y

    # draw the VSS rail and the n-well
    rect metal1 0 0 $width 0.16
    rect nwell 0 1.13 $width 2.05

    # draw the pull-downs (Q, VSS, QB)
    strip ndiff ndc 1.045 3.735 0.47 0.28 {1.195 2.39 3.585}
    rect metal1 2.31 0 2.47 0.60

    # draw the pull-ups (Q, VDDA, QB)
    strip pdiff pdc 1.045 3.735 1.59 0.15 {1.195 2.39 3.585}
    rect metal1 2.24 1.49 2.54 1.81
    rect via1 2.29 1.52 2.49 1.72

    # narrow each inverter gate from 0.25 um to 0.16 um over the pull-up. The
    # gates end 0.09 um above the rail edge, so the mirrored row's gates sit at
    # the 0.18 um poly space, and the gate contacts sit far enough up to keep
    # 0.14 um from a pull-down of up to 0.40 um.
    rect poly 1.465 0.09 1.715 0.74
    rect poly 1.44 0.74 1.74 1.04
    rect poly 1.465 1.04 1.625 1.845
    rect poly 3.065 0.09 3.315 1.08
    rect poly 3.04 1.08 3.34 1.38
    rect poly 3.155 1.38 3.315 1.845

    # cross-couple the inverters
    rect pc 1.51 0.81 1.67 0.97
    rect metal1 1.46 0.81 3.665 0.97
    rect pc 3.11 1.15 3.27 1.31
    rect metal1 1.115 1.15 3.32 1.31

    # route the storage nodes
    rect metal1 1.115 0.34 1.275 2.59
    rect metal1 1.065 2.43 1.325 2.59
    rect metal1 3.505 0.34 3.665 2.59
    rect metal1 3.455 2.43 3.715 2.59

    # tie the replica's QB to VDDA
    if {$tie} {
        rect metal1 2.28 1.51 3.665 1.67
    }

    # draw the pass gates (BLA, Q, BLB and BLBB, QB, BLAB)
    strip ndiff ndc 0.105 2.285 2.51 0.15 {0.255 1.195 2.135}
    strip ndiff ndc 2.495 4.675 2.51 0.15 {2.645 3.585 4.525}
    foreach {x1 x2} {0.475 0.975 3.805 4.305} {
        rect poly $x1 2.255 $x2 3.37
        set xc [expr {($x1 + $x2) / 2.0}]
        rect pc [expr {$xc - 0.08}] 3.14 [expr {$xc + 0.08}] 3.30
    }
    foreach {x1 x2} {1.415 1.915 2.865 3.365} {
        rect poly $x1 2.255 $x2 3.03
        set xc [expr {($x1 + $x2) / 2.0}]
        rect pc [expr {$xc - 0.08}] $wlb_y [expr {$xc + 0.08}] [expr {$wlb_y + 0.16}]
    }

    # connect the bitline contacts to their tracks
    foreach {contact track} {0.255 0.41 2.135 1.98 2.645 2.80 4.525 4.37} {
        set left [expr {min($contact - 0.13, $track - 0.15)}]
        set right [expr {max($contact + 0.13, $track + 0.15)}]
        rect metal1 $left 2.43 $right 2.59
        via1_at $track 2.48
    }

    # run the tracks BLA VSS BLB VDDA BLBB VSS BLAB, VSS halves on the edges
    foreach x {0.41 1.20 1.98 2.39 2.80 3.58 4.37} {
        rect metal2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $cell_h
    }
    rect metal2 0 0 0.10 $cell_h
}

# Draw the bitcell
load darter_bitcell
draw_core $cell_w 0
rect metal2 [expr {$cell_w - 0.10}] 0 $cell_w $cell_h
rect metal1 0 $wlb_y $cell_w [expr {$wlb_y + 0.16}]
rect metal1 0 $wla_y $cell_w [expr {$wla_y + 0.16}]
sticky_label Q metal1 1.195 1.90
sticky_label QB metal1 3.585 1.90
save $out_dir/darter_bitcell
puts "darter_array.tcl: drew darter_bitcell"

# Draw the replica cells. Their gate lines run from the cell's edge over the
# bitline landing pads as the wordlines do in the bitcell, so the tracking
# bitline sees the same coupling as a main bitline. A tracking cell lands them
# on the two tracking wordlines in the zone beside the core, and a dummy ties
# them to the VSS rail. The tracking wordlines themselves are drawn in the
# array, only as far as the tracking rows.
foreach {name tracking} {darter_replica 1 darter_replica_dummy 0} {
    load $name
    draw_core $replica_w 1
    rect metal2 4.68 0 4.88 $cell_h
    rect metal2 [expr {$replica_w - 0.10}] 0 $replica_w $cell_h
    lassign $twl_x track_a track_b
    if {$tracking} {
        rect metal1 0 $wla_y [expr {$track_a + 0.15}] [expr {$wla_y + 0.16}]
        via2_at $track_a [expr {$wla_y + 0.11}]

        # run the port A pads to the edge, where they meet the next row's
        rect metal2 [expr {$track_a - 0.19}] [expr {$wla_y + 0.11}] [expr {$track_a + 0.19}] $cell_h
        rect metal3 [expr {$track_a - 0.15}] [expr {$wla_y + 0.11}] [expr {$track_a + 0.15}] $cell_h

        rect metal1 0 $wlb_y [expr {$track_b + 0.15}] [expr {$wlb_y + 0.16}]
        via2_at $track_b [expr {$wlb_y + 0.08}]
    } else {
        rect metal1 0 $wla_y 5.15 [expr {$wla_y + 0.16}]
        rect metal1 0 $wlb_y 5.15 [expr {$wlb_y + 0.16}]
        rect metal1 4.95 0 5.15 [expr {$wla_y + 0.16}]
    }
    sticky_label Q metal1 1.195 1.90
    save $out_dir/$name
    puts "darter_array.tcl: drew $name"
}

# Draw the edge cell of the dummy rows: the replica's core with the bitcell's
# wordline band, whose lines are tied to VSS in the middle tie column
load darter_edge
draw_core $cell_w 1
rect metal2 [expr {$cell_w - 0.10}] 0 $cell_w $cell_h
rect metal1 0 $wlb_y $cell_w [expr {$wlb_y + 0.16}]
rect metal1 0 $wla_y $cell_w [expr {$wla_y + 0.16}]
sticky_label Q metal1 1.195 1.90
save $out_dir/darter_edge
puts "darter_array.tcl: drew darter_edge"

# Draw the tie columns (substrate tie on the rail, n-well tie to VDDA). The
# middle column passes the wordlines, and in the dummy rows it also ties them
# to the rail.
foreach {name wordlines} {darter_tie 0 darter_tie_wl 1 darter_tie_vss 2} {
    load $name
    rect metal1 0 0 $tie_w 0.16
    rect nwell 0 1.13 $tie_w 2.05
    rect psd 0.35 0 1.25 0.35
    rect psc 0.72 0.10 0.88 0.26
    rect metal1 0.67 0 0.93 0.31
    rect nsd 0.35 1.40 1.25 1.78
    rect nsc 0.72 1.51 0.88 1.67
    rect metal1 0.60 1.44 1.00 1.74
    rect via1 0.70 1.49 0.90 1.69
    rect metal2 0 0 0.25 $cell_h
    rect metal2 0.70 0 0.90 $cell_h
    rect metal2 1.35 0 $tie_w $cell_h
    rect via1 0.05 0.12 0.25 0.32
    rect metal1 0 0 0.30 0.37
    rect via1 1.35 0.12 1.55 0.32
    rect metal1 1.30 0 1.60 0.37
    if {$wordlines} {
        rect metal1 0 $wlb_y $tie_w [expr {$wlb_y + 0.16}]
        rect metal1 0 $wla_y $tie_w [expr {$wla_y + 0.16}]
    }
    if {$wordlines == 2} {
        rect metal1 1.20 0 1.36 [expr {$wla_y + 0.16}]
    }
    save $out_dir/$name
}

# Draw the landing columns between each replica column and the main columns.
# Each row's two wordlines turn down off the band, WLB first, and climb to
# Metal4, which crosses the replica column to the array's edge. The dummy
# rows' variant only carries the rail, the well and the VSS half tracks.
foreach {name wordlines} {darter_landing 1 darter_landing_edge 0} {
    load $name
    rect metal1 0 0 $land_w 0.16
    rect nwell 0 1.13 $land_w 2.05
    rect metal2 0 0 0.10 $cell_h
    rect metal2 [expr {$land_w - 0.10}] 0 $land_w $cell_h
    if {$wordlines} {
        lassign $land_x x_a x_b
        lassign $land_y y_a y_b
        lassign $land_line_y line_a line_b
        rect metal1 [expr {$x_b - 0.08}] $wlb_y $land_w [expr {$wlb_y + 0.16}]
        rect metal1 [expr {$x_b - 0.08}] $y_b [expr {$x_b + 0.08}] [expr {$wlb_y + 0.16}]
        via3_at $x_b $y_b
        rect metal4 [expr {$x_b - 0.10}] [expr {$line_b - 0.10}] [expr {$x_b + 0.10}] $y_b
        rect metal4 0 [expr {$line_b - 0.10}] [expr {$x_b + 0.10}] [expr {$line_b + 0.10}]
        rect metal1 [expr {$x_a - 0.08}] $wla_y $land_w [expr {$wla_y + 0.16}]
        rect metal1 [expr {$x_a - 0.08}] $y_a [expr {$x_a + 0.08}] [expr {$wla_y + 0.16}]
        via3_at $x_a $y_a
        rect metal4 0 [expr {$y_a - 0.10}] $x_a [expr {$y_a + 0.10}]
    }
    save $out_dir/$name
}

# Place the array
load darter_array
box 0 0 0 0

# Place one cell at y0, flipped upside down and mirrored as asked
proc place {cell instance x0 width y0 flip_y mirror_x} {
    global cell_h
    if {$flip_y && $mirror_x} {
        getcell $cell 180 child 0 0 parent [expr {$x0 + $width}] [expr {$y0 + $cell_h}]
    } elseif {$flip_y} {
        getcell $cell v child 0 0 parent $x0 [expr {$y0 + $cell_h}]
    } elseif {$mirror_x} {
        getcell $cell h child 0 0 parent [expr {$x0 + $width}] $y0
    } else {
        getcell $cell child 0 0 parent $x0 $y0
    }
    identify $instance
    select clear
}

# Rows -1 and 16 are the dummy rows. Row r sits at (r + 1) cell heights, and
# odd rows are upside down, so the dummy rows face the array with their rails.
proc row_y {r} {
    global cell_h
    return [expr {($r + 1) * $cell_h}]
}
proc row_flip {r} {
    return [expr {($r % 2 + 2) % 2}]
}
proc row_tag {r} {
    global rows
    if {$r < 0} { return bottom }
    if {$r >= $rows} { return top }
    return r$r
}
set all_rows {}
for {set r -1} {$r <= $rows} {incr r} { lappend all_rows $r }
set replica_rows_b {}
foreach r $replica_rows { lappend replica_rows_b [expr {$rows - 1 - $r}] }

# Lay out the columns from left to right: tie, replica A, columns 0 to 3, tie,
# columns 4 to 7, replica B (the mirror of A), tie. The middle tie keeps every
# device within 20 um of a tie (LU.a, LU.b).
set x 0
set vss_tracks {0.125}
set vdda_tracks {0.80}
set ties [list [list darter_tie $x 0]]
set x $tie_w

# replica column A
set xa $x
lappend vss_tracks $x [expr {$x + 1.20}] [expr {$x + 3.58}] [expr {$x + 4.78}]
lappend vdda_tracks [expr {$x + 2.39}]
foreach r $all_rows {
    set cell [expr {$r in $replica_rows ? "darter_replica" : "darter_replica_dummy"}]
    place $cell Xreplica_a_[row_tag $r] $x $replica_w [row_y $r] [row_flip $r] 0
}
set x [expr {$x + $replica_w}]
lappend vss_tracks $x

# landing column A
set xla $x
foreach r $all_rows {
    set cell [expr {$r < 0 || $r >= $rows ? "darter_landing_edge" : "darter_landing"}]
    place $cell Xlanding_a_[row_tag $r] $x $land_w [row_y $r] [row_flip $r] 0
}
set x [expr {$x + $land_w}]
lappend vss_tracks $x

# main columns
set column_x {}
for {set c 0} {$c < $columns} {incr c} {
    if {$c == $columns / 2} {
        lappend ties [list darter_tie_wl $x 0]
        lappend vdda_tracks [expr {$x + 0.80}]
        set x [expr {$x + $tie_w}]
        lappend vss_tracks $x
    }
    set mirror [expr {$c % 2}]
    lappend column_x $x
    foreach r $all_rows {
        if {$r < 0 || $r >= $rows} {
            place darter_edge Xedge_[row_tag $r]_c$c $x $cell_w [row_y $r] [row_flip $r] $mirror
        } else {
            place darter_bitcell Xcell_r${r}_c$c $x $cell_w [row_y $r] [row_flip $r] $mirror
        }
    }
    lappend vdda_tracks [expr {$x + 2.39}]
    foreach t {1.20 3.58} { lappend vss_tracks [expr {$x + $t}] }
    set x [expr {$x + $cell_w}]
    lappend vss_tracks $x
}

# landing column B
set xlb $x
foreach r $all_rows {
    set cell [expr {$r < 0 || $r >= $rows ? "darter_landing_edge" : "darter_landing"}]
    place $cell Xlanding_b_[row_tag $r] $x $land_w [row_y $r] [row_flip $r] 1
}
set x [expr {$x + $land_w}]
lappend vss_tracks $x

# replica column B
set xb $x
foreach r $all_rows {
    set cell [expr {$r in $replica_rows_b ? "darter_replica" : "darter_replica_dummy"}]
    place $cell Xreplica_b_[row_tag $r] $x $replica_w [row_y $r] [row_flip $r] 1
}
foreach t {1.20 3.58 4.78} { lappend vss_tracks [expr {$x + $replica_w - $t}] }
lappend vdda_tracks [expr {$x + $replica_w - 2.39}]
set x [expr {$x + $replica_w}]
lappend vss_tracks $x

lappend ties [list darter_tie $x 1]
lappend vdda_tracks [expr {$x + 0.80}]
set x [expr {$x + $tie_w}]
set array_w $x
lappend vss_tracks [expr {$x - 0.125}]
set array_h [expr {($rows + 2) * $cell_h}]

set index 0
foreach tie $ties {
    lassign $tie cell x0 mirror
    foreach r $all_rows {
        set this $cell
        if {$cell eq "darter_tie_wl" && ($r < 0 || $r >= $rows)} { set this darter_tie_vss }
        place $this Xtie${index}_[row_tag $r] $x0 $tie_w [row_y $r] [row_flip $r] $mirror
    }
    incr index
}

# Find the centre of each tracking pad in a replica column's rows, in the
# column's own x
proc twl_pads {x0 mirror tracking_rows} {
    global twl_x wla_y wlb_y cell_h replica_w
    set pads {}
    foreach t $twl_x y_cell [list [expr {$wla_y + 0.11}] [expr {$wlb_y + 0.08}]] {
        set xt [expr {$mirror ? $x0 + $replica_w - $t : $x0 + $t}]
        set ys {}
        foreach r $tracking_rows {
            set y0 [row_y $r]
            lappend ys [expr {[row_flip $r] ? $y0 + $cell_h - $y_cell : $y0 + $y_cell}]
        }
        lappend pads $xt [lsort -real $ys]
    }
    return $pads
}

# Strap the VSS tracks below the array and the VDDA tracks above it. Each
# strap leaves a gap where its port's tracking wordlines leave the array, and
# a piece of strap that reaches no track is left out. The VDDA pieces are
# joined under the gap on Metal2, because VDDA has no other metal path between
# them and would reach the far piece only through the n-well. VSS has the rails.
set strap_low -1.20
set strap_high [expr {$array_h + 1.20}]
set pads_a [twl_pads $xa 0 $replica_rows]
set pads_b [twl_pads $xb 1 $replica_rows_b]
proc strap {y1 y2 cuts tracks bridge} {
    global array_w
    set edges [list 0]
    foreach xc [lsort -real $cuts] {
        lappend edges [expr {$xc - 0.35}] [expr {$xc + 0.35}]
    }
    lappend edges $array_w
    set pieces {}
    foreach {x1 x2} $edges {
        set used 0
        foreach xs $tracks {
            if {$xs - 0.12 >= $x1 && $xs + 0.12 <= $x2} { set used 1 }
        }
        if {$used} {
            rect metal3 $x1 $y1 $x2 $y2
            lappend pieces $x1 $x2
        }
    }
    if {!$bridge} { return }
    set ym1 [expr {$y1 + 0.15}]
    set ym2 [expr {$y2 - 0.15}]
    foreach {left_1 left_2} [lrange $pieces 0 end-2] {right_1 right_2} [lrange $pieces 2 end] {
        set xl [expr {$left_2 - 0.25}]
        set xr [expr {$right_1 + 0.25}]
        rect metal2 [expr {$xl - 0.12}] $ym1 [expr {$xr + 0.12}] $ym2
        rect via2 [expr {$xl - 0.10}] [expr {$ym1 + 0.05}] [expr {$xl + 0.10}] [expr {$ym2 - 0.05}]
        rect via2 [expr {$xr - 0.10}] [expr {$ym1 + 0.05}] [expr {$xr + 0.10}] [expr {$ym2 - 0.05}]
    }
}
strap $strap_low [expr {$strap_low + 0.60}] [list [lindex $pads_a 0] [lindex $pads_a 2]] $vss_tracks 0
strap [expr {$strap_high - 0.60}] $strap_high [list [lindex $pads_b 0] [lindex $pads_b 2]] $vdda_tracks 1
foreach xs $vss_tracks {
    rect metal2 [expr {$xs - 0.10}] $strap_low [expr {$xs + 0.10}] 0
    rect metal2 [expr {$xs - 0.12}] [expr {$strap_low + 0.15}] [expr {$xs + 0.12}] [expr {$strap_low + 0.45}]
    rect via2 [expr {$xs - 0.10}] [expr {$strap_low + 0.20}] [expr {$xs + 0.10}] [expr {$strap_low + 0.40}]
}
foreach xs $vdda_tracks {
    rect metal2 [expr {$xs - 0.10}] $array_h [expr {$xs + 0.10}] $strap_high
    rect metal2 [expr {$xs - 0.12}] [expr {$strap_high - 0.45}] [expr {$xs + 0.12}] [expr {$strap_high - 0.15}]
    rect via2 [expr {$xs - 0.10}] [expr {$strap_high - 0.40}] [expr {$xs + 0.10}] [expr {$strap_high - 0.20}]
}

# Draw the tracking wordlines on Metal3 from the array's edge to the farthest
# tracking row: port A's enter from below, port B's from above
set twl_low [expr {$strap_low - 0.60}]
set twl_high [expr {$strap_high + 0.60}]
set twl_length 0
foreach {xt ys} $pads_a name {TWLA_A TWLA_B} {
    set top [expr {[lindex $ys end] + 0.15}]
    rect metal3 [expr {$xt - 0.10}] $twl_low [expr {$xt + 0.10}] $top
    set twl_length [expr {max($twl_length, $top - $twl_low)}]
}
foreach {xt ys} $pads_b name {TWLB_A TWLB_B} {
    set bottom [expr {[lindex $ys 0] - 0.15}]
    rect metal3 [expr {$xt - 0.10}] $bottom [expr {$xt + 0.10}] $twl_high
    set twl_length [expr {max($twl_length, $twl_high - $bottom)}]
}

# Run every wordline's Metal4 from its landing columns across the replica
# columns to both edges of the array, so that each port's drivers reach its
# own wordlines on one side and the far-end inverters the other port's on the
# other side. Label port A's at the left edge and port B's at the right.
set label_y [expr {$array_h - 0.5}]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [row_y $r]
    foreach name [list WLA$r WLB$r] y_pad $land_line_y {
        set y [expr {[row_flip $r] ? $y0 + $cell_h - $y_pad : $y0 + $y_pad}]
        rect metal4 0 [expr {$y - 0.10}] $xla [expr {$y + 0.10}]
        rect metal4 [expr {$xlb + $land_w}] [expr {$y - 0.10}] $array_w [expr {$y + 0.10}]
        set x_label [expr {[string match WLA* $name] ? 0.3 : $array_w - 0.3}]
        sticky_label $name metal4 $x_label $y
    }
}
for {set c 0} {$c < $columns} {incr c} {
    set x0 [lindex $column_x $c]
    foreach name {BLA BLB BLBB BLAB} t {0.41 1.98 2.80 4.37} {
        set xt [expr {$c % 2 ? $x0 + $cell_w - $t : $x0 + $t}]
        sticky_label $name$c metal2 $xt $label_y
    }
}
foreach name {TBLA RA_BLB RA_BLBB RA_BLAB} t {0.41 1.98 2.80 4.37} {
    sticky_label $name metal2 [expr {$xa + $t}] $label_y
}
foreach name {RB_BLA TBLB RB_BLBB RB_BLAB} t {0.41 1.98 2.80 4.37} {
    sticky_label $name metal2 [expr {$xb + $replica_w - $t}] $label_y
}
foreach {xt ys} $pads_a name {TWLA_A TWLA_B} {
    sticky_label $name metal3 $xt [expr {$twl_low + 0.20}]
}
foreach {xt ys} $pads_b name {TWLB_A TWLB_B} {
    sticky_label $name metal3 $xt [expr {$twl_high - 0.20}]
}
sticky_label VSS metal3 [expr {$array_w / 2.0 + 0.6}] [expr {$strap_low + 0.30}]
sticky_label VDDA metal3 [expr {$array_w / 2.0 + 0.6}] [expr {$strap_high - 0.30}]
save $out_dir/darter_array
puts [format "darter_array.tcl: cell %.2f x %.2f um, array %.2f x %.2f um, tracking wordlines %.2f um" \
    $cell_w $cell_h $array_w $array_h $twl_length]
quit -noprompt
