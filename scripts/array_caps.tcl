#!/usr/bin/env tclsh
# Tracking and main bitline capacitance of the extracted array

proc fail {message} {
    puts stderr "array_caps.tcl: $message"
    exit 1
}

# Read a SPICE number with an optional scale suffix
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} { return $text }
    foreach {suffix scale} $scales {
        set number [string range $text 0 end-[string length $suffix]]
        if {[string match "*$suffix" $text] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    return ""
}

# Sum the capacitors on each net, and count the transistor terminals on it
proc read_netlist {path} {
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set total {}
    set terminals {}
    set count 0
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $words 0] 0] {
            {[Cc]} {
                if {[llength $words] < 4} { fail "$path:$number: capacitor with [llength $words] fields" }
                lassign $words name a b text
                set value [spice_value $text]
                if {$value eq "" || $value < 0} { fail "$path:$number: '$text' is no capacitance" }
                foreach net [list $a $b] {
                    set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
                    dict set total $net [expr {$sum + $value}]
                }
                incr count
            }
            {[Xx]} {
                foreach index {1 3} { dict incr terminals [lindex $words $index] }
            }
        }
    }
    close $in
    if {$count == 0} { fail "$path holds no capacitor" }
    list $total $terminals
}

# Compare one port's tracking bitline with each of its main bitlines
proc port_figures {tag total terminals tracking mains} {
    foreach net [concat $tracking $mains] {
        if {![dict exists $total $net]} { fail "no capacitance on $net" }
    }
    set c_track [expr {[dict get $total $tracking] * 1e15}]
    set worst 0.0
    set worst_net ""
    set lowest ""
    set highest ""
    foreach net $mains {
        set c [expr {[dict get $total $net] * 1e15}]
        if {$c <= 0} { fail "$net has no capacitance" }
        set off [expr {100.0 * ($c_track - $c) / $c}]
        if {$worst_net eq "" || abs($off) > abs($worst)} {
            set worst $off
            set worst_net $net
        }
        if {$lowest eq "" || $c < $lowest} { set lowest $c }
        if {$highest eq "" || $c > $highest} { set highest $c }
    }
    set drains_track [expr {[dict exists $terminals $tracking] ? [dict get $terminals $tracking] : 0}]
    set drains_main [expr {[dict exists $terminals $worst_net] ? [dict get $terminals $worst_net] : 0}]
    if {$drains_track != $drains_main} {
        fail "$tracking has $drains_track transistor terminals and $worst_net $drains_main"
    }
    set lines [list \
        [format "tbl_%s_ff = %.3f" $tag $c_track] \
        [format "bl_%s_min_ff = %.3f" $tag $lowest] \
        [format "bl_%s_max_ff = %.3f" $tag $highest] \
        [format "tbl_%s_offset_pct = %.3f" $tag $worst] \
        "array_caps.tcl: port [string toupper $tag] is worst against $worst_net, $drains_track transistor terminals on each"]
    list $worst $lines
}

proc main {argv} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        fail "give the extracted netlist, or run under signoff with SIGNOFF_NETLIST set"
    }
    puts "array_caps.tcl: reading $path"
    lassign [read_netlist $path] total terminals

    # port A reads BLA and BLAB, port B reads BLB and BLBB
    set mains_a {}
    set mains_b {}
    for {set c 0} {$c < 8} {incr c} {
        lappend mains_a BLA$c BLAB$c
        lappend mains_b BLB$c BLBB$c
    }
    lassign [port_figures a $total $terminals TBLA $mains_a] worst_a lines_a
    lassign [port_figures b $total $terminals TBLB $mains_b] worst_b lines_b

    # print only once both ports have read cleanly
    puts [join [concat $lines_a $lines_b] \n]
    puts [format "tbl_offset_pct = %.3f" [expr {max(abs($worst_a), abs($worst_b))}]]
}

main $argv
