# Icarus runs of the model and its benches

set icarus_root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    global icarus_script
    puts stderr "$icarus_script: $message"
    exit 1
}

# Refuse an output folder outside the project's build folder, or outside the run folder that signoff gives
# a planted fault's copy, in a build/signoff folder
proc output_folder {path} {
    global icarus_root
    set allowed [list [file join $icarus_root build]]
    if {[info exists ::env(SIGNOFF_DIR)] && [string match */build/signoff/* [file normalize $::env(SIGNOFF_DIR)]]} {
        lappend allowed [file normalize $::env(SIGNOFF_DIR)]
    }
    set folder [file normalize $path]
    set inside 0
    foreach base $allowed {
        if {[string first "$base/" "$folder/"] == 0 && $folder ne [lindex $allowed 0]} { set inside 1 }
    }
    if {!$inside} {
        fail "output folder $path is not inside [join $allowed { or }]"
    }
    file mkdir $folder
    return $folder
}

# Check that a params folder holds the include file
proc params_folder {path} {
    set folder [file normalize $path]
    if {![file isfile [file join $folder darter_bank_params.svh]]} {
        fail "no darter_bank_params.svh in $path"
    }
    return $folder
}

# Compile one top with the model, the front end and the kit's cell models
proc compile {top sources params output} {
    global env icarus_root
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set files {}
    foreach source [concat {model/darter_bank.sv rtl/darter_frontend.sv} $sources] {
        lappend files [file join $icarus_root $source]
    }
    lappend files [file join $cells sg13g2_udp.v] [file join $cells sg13g2_stdcell.v]
    set binary [file join $output $top.vvp]
    file delete $binary
    puts "compiling $top"

    # The kit's specify blocks draw one 'sorry' line each from Icarus; they are dropped from the log.
    set status [catch {exec iverilog -g2012 -s $top -I $params -I [file join $icarus_root model] -o $binary {*}$files 2>@1} log]
    set kept {}
    foreach line [split $log \n] {
        if {[string match "*sorry: ifnone with an edge-sensitive path*" $line]} { continue }
        lappend kept $line
    }
    if {[llength $kept] > 0 && [join $kept ""] ne ""} { puts [join $kept \n] }
    if {$status != 0 || ![file isfile $binary]} {
        fail "$top did not compile"
    }
    return $binary
}

# Run a compiled top, keep its log, and return the log with the CPU seconds of vvp
proc simulate {top binary output args} {
    set log [file join $output $top.log]
    puts "running $top"
    set command "vvp -n [list $binary] [join [lmap arg $args {list $arg}]] > [list $log] 2>&1; status=\$?; times; exit \$status"
    if {[catch {exec sh -c $command} times]} {
        if {[file isfile $log]} { puts [exec tail -20 $log] }
        fail "$top failed in simulation"
    }
    set lines [split [string trim $times] \n]
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        fail "cannot read the CPU time of $top from '$times'"
    }
    set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR)} $text]} {
        fail "$top stopped with an error, see $log"
    }
    list $text $cpu
}

# Value of one "name = number" line of a log
proc figure {text name} {
    if {![regexp -line "^$name = (-?\[0-9.eE+-\]+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name"
    }
    return $value
}

# Events of a whole-macro pattern of scripts/pattern.tcl for model/power_tb.sv: the initial words and
# outputs, each pin change and clock edge at its half-supply crossing, and the power window. Returns the
# window's length in ns.
proc pattern_events {name path} {
    global icarus_root
    set child [interp create]
    $child eval [list source [file join $icarus_root scripts pattern.tcl]]
    if {[$child eval [list info procs pattern_$name]] eq ""} {
        interp delete $child
        fail "scripts/pattern.tcl has no pattern $name"
    }
    set pattern [$child eval pattern_$name]
    set half [expr {[$child eval {set edge_ps}] * 0.5e-3}]
    if {[dict exists $pattern track] && [llength [dict get $pattern track]]} { fail "pattern $name drives TRACK_SAME" }
    if {[dict exists $pattern stopped] || ![dict exists $pattern initial]} { fail "pattern $name has no running clocks or initial words" }

    # words and outputs at the start
    set lines {}
    foreach value [dict get $pattern initial] row [lsearch -all [dict get $pattern initial] *] {
        lappend lines [list word $row $value]
    }
    set held [expr {[dict exists $pattern held] ? [dict get $pattern held] : {}}]
    foreach port {A B} index {0 1} {
        lappend lines [list q $index [expr {[dict exists $held $port] ? [dict get $held $port] : 0}]]
    }

    # pins and clock of each cycle
    set timed {}
    foreach port {A B} index {0 1} {
        set p [dict get $pattern $port]
        set ops [dict get $p ops]
        for {set n 0} {$n < [llength $ops]} {incr n} {
            set values [$child eval [list pins [lindex $ops $n]]]
            set row 0
            set data 0
            for {set bit 0} {$bit < 4} {incr bit} { incr row [expr {[dict get $values A$bit] << $bit}] }
            for {set bit 0} {$bit < 8} {incr bit} { incr data [expr {[dict get $values D$bit] << $bit}] }
            set at [expr {$n == 0 ? 0.0 : [$child eval [list launch $pattern $p $n]] + $half}]
            lappend timed [list pins $index $at [dict get $values CEN] [dict get $values WEN] $row $data]
            set edge [$child eval [list edge $p $n]]
            lappend timed [list clock $index [expr {$edge + $half}] 1]
            lappend timed [list clock $index [expr {$edge + $half + [$child eval [list high_time $pattern $p]]}] 0]
        }
    }

    # the power window, between two edges of one port
    set marks [lsearch -all -inline -index 0 [dict get $pattern marks] power]
    if {[llength $marks] != 1} { fail "pattern $name has [llength $marks] power windows, not one" }
    lassign [lindex $marks 0] - - port first last
    set p [dict get $pattern $port]
    set from [$child eval [list edge $p $first]]
    set to [$child eval [list edge $p $last]]
    lappend timed [list from - $from] [list to - $to]
    interp delete $child

    foreach event [lsort -real -index 2 $timed] {
        if {[lindex $event 1] eq "-"} {
            lappend lines [format "%s %.4f" [lindex $event 0] [lindex $event 2]]
        } else {
            lappend lines [format "%s %d %.4f %s" [lindex $event 0] [lindex $event 1] [lindex $event 2] [lrange $event 3 end]]
        }
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    expr {$to - $from}
}
