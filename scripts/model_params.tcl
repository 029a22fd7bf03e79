# Darter-Bank model parameters from block runs

proc fail {message} {
    puts stderr "model_bench.tcl: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# Refuse to write anywhere but under the project's build folder, or under the run folder that signoff
# gives, which for a planted fault lies in the build folder of the checkout that the copy came from
proc output_folder {folder root} {
    set folder [file normalize $folder]
    set allowed [list [file normalize [file join $root build]]]
    if {[info exists ::env(SIGNOFF_DIR)] && [string match */build/signoff/* [file normalize $::env(SIGNOFF_DIR)]]} {
        lappend allowed [file normalize $::env(SIGNOFF_DIR)]
    }
    foreach base $allowed {
        if {$folder eq $base || [string first "$base/" "$folder/"] == 0} {
            file mkdir $folder
            return $folder
        }
    }
    fail "output folder $folder is not under [join $allowed { or }]"
}

# "name = value" lines of a log, as a dict
proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {![string is double -strict $value]} { continue }
            dict set figures $name $value
        }
    }
    return $figures
}

proc pick {figures names where} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$where printed no $name" }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$where printed $name = $value"
        }
        lappend values $value
    }
    return $values
}

# Write a deck from the corner's header and netlist, then run it from the project's root
proc run_deck {name body lines} {
    global folder header netlist stdcells root cpu
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out "Darter-Bank model bench: $name"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include $stdcells"
    foreach line $lines { puts $out $line }
    puts $out ".control"
    puts $out "set outdir=$folder"
    puts $out ".endc"
    puts $out ".include [file join $root $body]"
    puts $out ".end"
    close $out
    puts "model: running $name"
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} { fail "ngspice failed on $name: $message (see $log)" }
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line {^.*(Error|error:|Timestep too small).*$} $text line]} { fail "$name: $line" }
    set figures [figures_of $text]
    lassign [pick $figures cpu_s $name] seconds
    dict set cpu $name $seconds
    return $figures
}

# initial words of the array: checkerboard
proc checkerboard {instance} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        set nodes {}
        for {set column 0} {$column < 8} {incr column} {
            set stored [expr {($row + $column) % 2 == 0}]
            lappend nodes "v($instance.xcell_r${row}_c${column}_q)=[expr {$stored ? {{vdda}} : 0}]"
        }
        lappend lines ".ic [join $nodes { }]"
    }
    return $lines
}

set root [file normalize [file dirname [file dirname [info script]]]]
cd $root
set env(ROOT) $root
set folder [output_folder [need_env SIGNOFF_DIR] $root]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set corner [need_env SIGNOFF_CORNER]
set stdcells [file join [need_env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set cpu {}

# array loads and the read current of one cell against its bitline's level
set levels {0.05 0.3 0.55 0.8 1.0}
set names {c_bl_ff c_tbl_ff c_wl_ff}
for {set n 0} {$n < [llength $levels]} {incr n} { lappend names i_diff_${n}_ua i_same_${n}_ua }
set array [run_deck array benches/model_array.sp [checkerboard xarray]]
foreach name $names value [pick $array $names array] { set a($name) $value }
set vdda [need_env SIGNOFF_VDDA]
foreach mode {diff same} {
    set table($mode) {}
    for {set n [expr {[llength $levels] - 1}]} {$n >= 0} {incr n -1} {
        lappend table($mode) [expr {$vdda - [lindex $levels $n]}] $a(i_${mode}_${n}_ua)
    }
}

# current at one bitline level, linear between the table's points and flat beyond them
proc current_at {points level} {
    set count [expr {[llength $points] / 2}]
    if {$level <= [lindex $points 0]} { return [lindex $points 1] }
    for {set n 1} {$n < $count} {incr n} {
        lassign [lrange $points [expr {2 * $n - 2}] [expr {2 * $n + 1}]] v0 i0 v1 i1
        if {$level <= $v1} { return [expr {$i0 + ($i1 - $i0) * ($level - $v0) / ($v1 - $v0)}] }
    }
    return [lindex $points end]
}

# mean current that discharges a line from top to bottom in the same time: (top - bottom) / integral dV / I
proc swing_current {points top bottom} {
    set steps 200
    set sum 0.0
    set dv [expr {($top - $bottom) / $steps}]
    for {set n 0} {$n < $steps} {incr n} {
        set current [current_at $points [expr {$bottom + ($n + 0.5) * $dv}]]
        if {$current <= 0} { fail "no read current at [expr {$bottom + ($n + 0.5) * $dv}] V" }
        set sum [expr {$sum + $dv / $current}]
    }
    expr {($top - $bottom) / $sum}
}
# the replica's design constant, as the model holds it
set model_file [file join $root model darter_bank.sv]
if {[catch {open $model_file} in]} { fail "cannot read $model_file" }
set model_text [read $in]
close $in
if {![regexp -line {^\s*localparam integer K_TRACK = (\d+);} $model_text - k_track]} { fail "$model_file holds no K_TRACK" }

set c_bl $a(c_bl_ff)
set c_tbl $a(c_tbl_ff)
set c_wl $a(c_wl_ff)

# the bitlines' stand-in falls at the static current of the middle of its swing
set s_bl [expr {[current_at $table(diff) [expr {$vdda - 0.15}]] * 1e-6 / ($c_bl * 1e-15)}]

# PWL source lines from a list of time and level
proc pwl_lines {name nodes points} {
    set lines {}
    set line "$name $nodes PWL("
    foreach {time level} $points {
        if {[string length $line] > 90} { lappend lines $line; set line "+" }
        append line " $time $level"
    }
    lappend lines "$line)"
    return $lines
}

# The tracking bitline's stand-in source: from VDDA down to a fifth of it at the rate that k cells give,
# in 10 ps steps of which every fifth is a point, held, then back to VDDA, after each of the three accesses.
proc tracking_source {table k c vdda} {
    set fall {}
    set v $vdda
    set t 0.0
    while {$v > 0.2 * $vdda} {
        set t [expr {$t + 10e-12}]
        set v [expr {$v - $k * [current_at $table $v] * 1e-6 * 10e-12 / ($c * 1e-15)}]
        lappend fall $t $v
    }
    set points [list 0 {{vdda}}]
    set step 0
    foreach edge {t1 t2 t3} {
        lappend points "{$edge+ts}" {{vdda}}
        foreach {dt level} $fall {
            if {[incr step] % 5 == 0} { lappend points [format "{%s+ts+%.4gp}" $edge [expr {$dt * 1e12}]] [format %.4f $level] }
        }
        lappend points "{$edge+ts+hold}" [format %.4f $v] "{$edge+ts+hold+0.1n}" {{vdda}}
    }
    pwl_lines Vtbl "s_tbl 0" $points
}

# Periphery: segment delays and energies. The tracking bitline and the bitlines fall at the rates that
# the cell current gives, from 2.5 ns after each edge; 7 ns cycles leave every corner time to restore,
# and the idle edge needs only its clock pulse.
set periphery [run_deck periphery benches/model_periphery.sp [concat [list \
    ".param t1=1n t2=8n t3=15n t4=22n ts=2.5n" \
    [format ".param c_wl=%.4gf s_bl=%.5g qi_a=0 qi_b={vdd}" $c_wl $s_bl] \
    ".csparam vddv={vdd} t1v={t1} t2v={t2} t3v={t3} t4v={t4} tstop=25n"] [tracking_source $table(diff) $k_track $c_tbl $vdda]]]
set names {t_clk_ready_ns t_ready_wl_ns v_trip_v t_trip_se_ns t_trip_wl_ns t_se_q_ns t_restore_ns t_trip_wl_write_ns
    e_front_read1_pj e_front_read2_pj e_front_write_pj e_control_read1_pj e_control_read2_pj e_control_write_only_pj
    e_column_read1_pj e_column_read2_pj e_column_write_pj e_idle_pj q_high_a q_high_b q_again_high_a q_again_high_b}
set values [pick $periphery $names periphery]
foreach name $names value $values {
    set p($name) $value
    puts [format "%s = %.4g" $name $value]
}

# Each output latch starts opposite to what the read gives, so an output that did not move means that the
# sense and output delay was not measured. The second read gives the same word, so its outputs must hold.
if {$p(q_high_a) < 0.9 || $p(q_high_b) > 0.1} {
    fail "the periphery run's outputs did not follow the read (columns 0 to 3 at [format %.2f $p(q_high_a)], 4 to 7 at [format %.2f $p(q_high_b)] of VDD)"
}
if {$p(q_again_high_a) < 0.9 || $p(q_again_high_b) > 0.1} {
    fail "the periphery run's outputs moved on the second read of the same word"
}

# Split the read's energy into a quiet read, a flipping output and a toggling input. The first read moves
# eight outputs, and seven inputs change during the second; the write's cycle holds two changes.
set toggles_read2 7
set toggles_write 2
set e_q_flip [expr {($p(e_column_read1_pj) - $p(e_column_read2_pj)) / 8.0}]
set e_pin_toggle [expr {($p(e_front_read2_pj) - $p(e_front_read1_pj)) / $toggles_read2}]
set e_front $p(e_front_read1_pj)
set e_control_read [expr {$p(e_control_read2_pj) + $p(e_column_read2_pj)}]
set e_control_write [expr {$p(e_control_write_only_pj) + $p(e_column_write_pj) + $p(e_front_write_pj) - $e_front \
    - $toggles_write * $e_pin_toggle}]
if {$e_q_flip <= 0} { fail "an output that flips costs [format %.4g $e_q_flip] pJ in the periphery run" }
if {$e_pin_toggle <= 0} { fail "an input that toggles costs [format %.4g $e_pin_toggle] pJ in the periphery run" }
if {$e_front <= 0 || $e_control_read <= 0 || $e_control_write <= 0 || $p(e_idle_pj) <= 0} {
    fail "a block energy of the periphery run is not positive"
}
foreach name {e_front e_control_read e_control_write e_q_flip e_pin_toggle} {
    puts [format "%s_pj = %.4g" $name [set $name]]
}

# The onset run: row 2 opens under the controller's WLEN of the periphery run, from 0.2 ns before READY
# rose to 0.9 ns after the wordline rose, sampled every 10 ps and kept where it has moved by 20 mV. The
# window's first sample is always kept: without that point the first time step failed.
proc wlen_sources {path from to} {
    if {[catch {open $path} in]} { fail "cannot read $path" }
    gets $in header
    if {[llength $header] != 3} { fail "$path: unexpected header '$header'" }
    set rows {}
    while {[gets $in line] >= 0} {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} { fail "$path: garbled line '$line'" }
        lappend rows $line
    }
    close $in
    set lines {}
    foreach name {Vwlen Vwlen_n} node {WLEN WLEN_N} column {1 2} {
        set points [list 0 [format %.4f [lindex $rows 0 $column]]]
        set index 0
        for {set t $from} {$t <= $to} {set t [expr {$t + 10e-12}]} {
            while {$index < [llength $rows] - 2 && [lindex $rows [expr {$index + 1}] 0] < $t} { incr index }
            lassign [lindex $rows $index] t0
            set v0 [lindex $rows $index $column]
            lassign [lindex $rows [expr {$index + 1}]] t1
            set v1 [lindex $rows [expr {$index + 1}] $column]
            set v [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
            if {[llength $points] == 2 || abs($v - [lindex $points end]) >= 0.02 || $t + 10e-12 > $to} {
                lappend points [format %.4gp [expr {($t - $from) * 1e12 + 300}]] [format %.4f $v]
            }
        }
        lappend lines {*}[pwl_lines $name "$node 0" $points]
    }
    return $lines
}
set ready_at [expr {1e-9 + $p(t_clk_ready_ns) * 1e-9}]
set wl_at [expr {$ready_at + $p(t_ready_wl_ns) * 1e-9}]
set from [expr {$ready_at - 0.2e-9}]
set to [expr {$wl_at + 0.9e-9}]
set onset [run_deck onset benches/model_onset.sp [concat [checkerboard xarray] \
    [wlen_sources [file join $folder wlen.txt] $from $to] \
    [list [format ".csparam tstop=%.4gp" [expr {($to - $from) * 1e12 + 300}]]]]]
foreach name {i_read_ua t_bl_onset_ns replica_factor t_track_onset_ns} value [pick $onset {i_read_ua t_bl_onset_ns replica_factor t_track_onset_ns} onset] {
    set a($name) $value
}

# The bitline's current during a read: the cell's mean under the rising wordline, at the top of the swing,
# carried to the middle of a 300 mV swing along the static curve, and in the same-row mode by the
# static ratio of the two modes there.
set top [expr {$vdda - [lindex $levels 0]}]
set middle [expr {$vdda - 0.15}]
set i_bl_diff [expr {$a(i_read_ua) * [current_at $table(diff) $middle] / [current_at $table(diff) $top]}]
set i_bl_same [expr {$i_bl_diff * [current_at $table(same) $middle] / [current_at $table(diff) $middle]}]

# The replica cells' current curve: the static one of a cell, scaled by the replica's mean under its
# rising tracking wordline against its settled current
foreach mode {diff same} {
    set replica($mode) {}
    foreach {level current} $table($mode) { lappend replica($mode) $level [expr {$current * $a(replica_factor)}] }
}

# the replica's mean current over its swing down to the trip level
set i_track_diff [swing_current $replica(diff) $vdda $p(v_trip_v)]
set i_track_same [swing_current $replica(same) $vdda $p(v_trip_v)]
set t_track_onset $a(t_track_onset_ns)
set t_bl_onset $a(t_bl_onset_ns)
foreach name {c_bl c_tbl c_wl t_track_onset t_bl_onset i_bl_diff i_bl_same i_track_diff i_track_same} {
    puts [format "%s = %.4g" $name [set $name]]
}


# write the model's parameters
set t_track_diff [expr {$a(t_track_onset_ns) + $c_tbl * ($vdda - $p(v_trip_v)) / ($k_track * $i_track_diff)}]
set params [dict create \
    VDD_V [need_env SIGNOFF_VDD] VDDA_V $vdda \
    T_CLK_READY_NS $p(t_clk_ready_ns) T_READY_WL_NS $p(t_ready_wl_ns) T_TRACK_ONSET_NS $a(t_track_onset_ns) T_BL_ONSET_NS $a(t_bl_onset_ns) \
    I_CELL_DIFF_UA $i_bl_diff I_CELL_SAME_UA $i_bl_same I_TRACK_DIFF_UA $i_track_diff I_TRACK_SAME_UA $i_track_same \
    C_BL_FF $c_bl C_TBL_FF $c_tbl V_TRIP_V $p(v_trip_v) \
    T_TRIP_SE_NS $p(t_trip_se_ns) T_TRIP_WL_NS $p(t_trip_wl_ns) T_SE_Q_NS $p(t_se_q_ns) \
    T_WRITE_PULSE_NS [expr {$t_track_diff + $p(t_trip_wl_write_ns)}] T_RESTORE_NS $p(t_restore_ns) \
    E_FRONT_PJ $e_front E_CONTROL_READ_PJ $e_control_read E_CONTROL_WRITE_PJ $e_control_write \
    E_IDLE_PJ $p(e_idle_pj) E_Q_FLIP_PJ $e_q_flip E_PIN_TOGGLE_PJ $e_pin_toggle]
set params_folder [file join $folder params]
file mkdir $params_folder
set out [open [file join $params_folder darter_bank_params.svh] w]
puts $out "// Written by scripts/model_params.tcl from block runs at $corner; do not edit"
puts $out "`define DARTER_CORNER \"$corner\""
dict for {name value} $params {
    puts $out [format "localparam real %s = %.6g;" $name $value]
}
close $out
puts "model: parameters in [file join $params_folder darter_bank_params.svh]"
