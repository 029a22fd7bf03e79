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
