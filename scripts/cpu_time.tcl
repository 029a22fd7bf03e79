#!/usr/bin/env tclsh
# CPU time of the calling ngspice
#
# usage: tclsh scripts/cpu_time.tcl ?PROC_ROOT PID TICKS?
#
# Called through ngspice's shell command, so the script's ancestors are a shell and then ngspice itself.
# Prints "cpu_s = N", the ngspice process's user plus system time. ngspice's own 'Total analysis time' is
# wall-clock time and is not used. The optional arguments point the walk at a copied process tree.

proc fail {message} {
    puts stderr "cpu_time.tcl: $message"
    exit 1
}

# fields of one process: name, parent, user and system ticks
proc process {root pid} {
    set path [file join $root $pid stat]
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set text [string trim [read $in]]
    close $in
    # the name sits in parentheses and may itself hold spaces or parentheses
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} { fail "$path has no process name" }
    set name [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 13} { fail "$path holds [llength $fields] fields after the name, not at least 13" }
    set parent [lindex $fields 1]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    foreach value [list $parent $user $system] {
        if {![string is entier -strict $value] || $value < 0} { fail "$path: '$value' is no count" }
    }
    list $name $parent $user $system
}

proc main {argv} {
    if {[llength $argv] == 0} {
        set root /proc
        set pid [pid]
        if {[catch {exec getconf CLK_TCK} ticks]} { fail "getconf CLK_TCK failed: $ticks" }
    } elseif {[llength $argv] == 3} {
        lassign $argv root pid ticks
    } else {
        fail "usage: cpu_time.tcl ?PROC_ROOT PID TICKS?"
    }
    if {![string is entier -strict $ticks] || $ticks <= 0} { fail "clock ticks '$ticks' is no positive count" }

    # walk up to the ngspice ancestor
    set seen {}
    while {1} {
        if {![string is entier -strict $pid] || $pid < 1 || $pid in $seen} { fail "no ngspice process above [pid]" }
        lappend seen $pid
        lassign [process $root $pid] name parent user system
        if {$name eq "ngspice"} break
        set pid $parent
    }
    puts [format "cpu_s = %.2f" [expr {double($user + $system) / $ticks}]]
}

main $argv
