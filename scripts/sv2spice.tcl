#!/usr/bin/env tclsh
# Structural SystemVerilog to SPICE

proc fail {message} {
    puts stderr "sv2spice: $message"
    exit 1
}

proc usage {} {
    fail "usage: sv2spice.tcl INPUT.sv OUTPUT.spice ?CELLS.spice?"
}

# Read every subcircuit's port order from the kit cell netlist
proc read_cells {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read cell netlist $path"
    }
    set cells [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            dict set cells $name [regexp -all -inline {\S+} $ports]
        }
    }
    close $channel
    return $cells
}

# Blank out comments, keeping newlines for line numbers
proc strip_comments {text} {
    set position 0
    while {[regexp -indices -start $position {/[/*]} $text found]} {
        set first [lindex $found 0]
        if {[string index $text [expr {$first + 1}]] eq "/"} {
            set last [string first \n $text $first]
            if {$last < 0} {
                set last [string length $text]
            }
            incr last -1
        } else {
            set last [string first "*/" $text [expr {$first + 2}]]
            if {$last < 0} {
                fail "unterminated block comment"
            }
            incr last
        }
        set gap [regsub -all {[^\n]} [string range $text $first $last] { }]
        set text [string replace $text $first $last $gap]
        set position [expr {$last + 1}]
    }
    return $text
}

# Expand a declared name into bit names, low index first
proc bits_of {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range high low
    if {$high < $low} {
        lassign [list $low $high] high low
    }
    set bits {}
    for {set index $low} {$index <= $high} {incr index} {
        lappend bits "$name$index"
    }
    return $bits
}

proc declare {name range line} {
    global nets
    if {[dict exists $nets $name]} {
        fail "line $line: $name declared twice"
    }
    dict set nets $name $range
}

# Map a connection to one flat net name
proc net_of {expression line} {
    global nets
    set expression [string trim $expression]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)$} $expression -> name]} {
        if {![dict exists $nets $name]} {
            fail "line $line: undeclared net $name"
        }
        if {[dict get $nets $name] ne ""} {
            fail "line $line: bus $name connected without an index"
        }
        return $name
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\[\s*([0-9]+)\s*\]$} $expression -> name index]} {
        if {![dict exists $nets $name] || [dict get $nets $name] eq ""} {
            fail "line $line: $name is not a declared bus"
        }
        if {"$name$index" ni [bits_of $name [dict get $nets $name]]} {
            fail "line $line: index $index out of range for $name"
        }
        return "$name$index"
    }
    fail "line $line: cannot connect '$expression'"
}

proc parse_range {text line} {
    if {$text eq ""} {
        return ""
    }
    if {![regexp {^\[\s*([0-9]+)\s*:\s*([0-9]+)\s*\]$} $text -> high low]} {
        fail "line $line: cannot parse range $text"
    }
    return [list $high $low]
}

# Parse the ANSI port list of the module header
proc parse_header {body line} {
    global ports
    set direction ""
    set range ""
    foreach item [split $body ,] {
        set item [string trim $item]
        set pattern {^(?:(input|output|inout)\s+(?:(?:wire|logic)\s+)?)?(\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_]*)$}
        if {![regexp $pattern $item -> newDirection rangeText name]} {
            fail "line $line: cannot parse port '$item'"
        }
        if {$newDirection ne ""} {
            set direction $newDirection
            set range [parse_range [string trim $rangeText] $line]
        } elseif {$rangeText ne ""} {
            fail "line $line: range without a direction in '$item'"
        }
        if {$direction eq ""} {
            fail "line $line: port $name has no direction"
        }
        declare $name $range $line
        lappend ports {*}[bits_of $name $range]
    }
}

proc parse_instance {cell instance body line} {
    global cells
    if {![dict exists $cells $cell]} {
        fail "line $line: unknown cell $cell"
    }
    set connections [dict create]
    foreach item [split $body ,] {
        if {![regexp {^\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*$} $item -> pin expression]} {
            fail "line $line: cannot parse connection '[string trim $item]' of $instance"
        }
        if {$pin in {VDD VSS} || $pin ni [dict get $cells $cell]} {
            fail "line $line: $cell has no signal pin $pin"
        }
        if {[dict exists $connections $pin]} {
            fail "line $line: pin $pin of $instance connected twice"
        }
        dict set connections $pin [net_of $expression $line]
    }
    set nodes {}
    foreach pin [dict get $cells $cell] {
        if {$pin in {VDD VSS}} {
            lappend nodes $pin
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [dict get $connections $pin]
        } else {
            fail "line $line: pin $pin of $instance is not connected"
        }
    }
    return "X$instance [join $nodes] $cell"
}

# Wrap a long card with continuation lines
proc wrap {words} {
    set lines {}
    set current ""
    foreach word $words {
        if {$current ne "" && [string length "$current $word"] > 78} {
            lappend lines $current
            set current "+"
        }
        set current [expr {$current eq "" ? $word : "$current $word"}]
    }
    lappend lines $current
    return [join $lines \n]
}

# Arguments
if {[llength $argv] < 2 || [llength $argv] > 3} {
    usage
}
lassign $argv input output cellPath
if {$cellPath eq ""} {
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set and no cell netlist was given"
    }
    set cellPath [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}
set cells [read_cells $cellPath]
if {[dict size $cells] == 0} {
    fail "no .subckt in $cellPath"
}
if {[catch {open $input r} channel]} {
    fail "cannot read $input"
}
set text [strip_comments [read $channel]]
close $channel
puts "sv2spice: [dict size $cells] kit cells from $cellPath"

# Walk the statements
set nets [dict create]
set ports {}
set module ""
set cards {}
set ended 0
set line 1
foreach statement [split $text {;}] {
    set trimmed [string trim $statement]
    set leading [expr {[string length $statement] - [string length [string trimleft $statement]]}]
    set start [expr {$line + [regexp -all {\n} [string range $statement 0 [expr {$leading - 1}]]]}]
    incr line [regexp -all {\n} $statement]
    if {$trimmed eq ""} {
        continue
    }
    set trimmed [regsub -all {\s+} $trimmed { }]
    if {$ended} {
        fail "line $start: text after endmodule"
    }
    if {$module eq ""} {
        if {![regexp {^module ([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $trimmed -> module header]} {
            fail "line $start: expected a module header"
        }
        parse_header $header $start
        continue
    }
    if {[regexp {^endmodule\M ?(.*)$} $trimmed -> rest]} {
        if {$rest ne ""} {
            fail "line $start: text after endmodule"
        }
        set ended 1
        continue
    }
    if {[regexp {^(?:wire|logic)\M ?(\[[^\]]*\])? ?(.*)$} $trimmed -> rangeText names]} {
        set range [parse_range $rangeText $start]
        foreach name [split $names ,] {
            set name [string trim $name]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                fail "line $start: cannot parse wire name '$name'"
            }
            declare $name $range $start
        }
        continue
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) ([A-Za-z_][A-Za-z0-9_]*) ?\((.*)\)$} $trimmed -> cell instance body]} {
        lappend cards [parse_instance $cell $instance $body $start]
        continue
    }
    fail "line $start: cannot parse '$trimmed'"
}
if {$module eq ""} {
    fail "no module in $input"
}

# Catch flattened names that collide, since SPICE ignores case
set flat [dict create]
dict for {name range} $nets {
    foreach bit [bits_of $name $range] {
        set key [string tolower $bit]
        if {[dict exists $flat $key]} {
            fail "net $bit is produced by both [dict get $flat $key] and $name"
        }
        dict set flat $key $name
    }
}
if {!$ended} {
    fail "missing endmodule"
}

# Write the subcircuit. An existing file is replaced only if this script wrote it, so a slip in the
# argument order can never overwrite the kit's cell netlist.
if {[file exists $output]} {
    set first ""
    if {![catch {open $output r} old]} {
        gets $old first
        close $old
    }
    if {![string match "* * by sv2spice.tcl" $first]} {
        fail "$output exists and was not written by sv2spice.tcl; not overwriting it"
    }
}
if {[catch {open $output w} channel]} {
    fail "cannot write $output"
}
puts $channel "* $module, from [file tail $input] by sv2spice.tcl"
puts $channel [wrap [list .subckt $module {*}$ports VDD VSS]]
foreach card $cards {
    puts $channel [wrap $card]
}
puts $channel ".ends $module"
close $channel
puts "sv2spice: wrote $module with [llength $cards] instances to $output"
