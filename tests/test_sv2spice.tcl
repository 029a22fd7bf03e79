#!/usr/bin/env tclsh
# Tests of sv2spice.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts sv2spice.tcl]
set cases [file join $root tests cases sv2spice]
set scratch [file join $root build tests]
file mkdir $scratch
set failures 0
set passes 0

proc convert {name} {
    global script cases scratch
    set output [file join $scratch $name.spice]
    file delete $output
    set status [catch {exec tclsh $script [file join $cases $name.sv] $output 2>@1} message]
    return [list $status $message $output]
}

proc report {name passed detail} {
    global failures passes
    if {$passed} {
        incr passes
        puts "PASS $name"
    } else {
        puts "FAIL $name: $detail"
        incr failures
    }
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# Compare the known module line by line
puts "converting tiny.sv"
lassign [convert tiny] status message output
if {$status != 0} {
    report tiny 0 $message
} else {
    set expected [read_lines [file join $cases tiny.spice]]
    set actual [read_lines $output]
    set mismatch ""
    for {set index 0} {$index < max([llength $expected], [llength $actual])} {incr index} {
        if {[lindex $expected $index] ne [lindex $actual $index]} {
            set mismatch "line [expr {$index + 1}]: expected '[lindex $expected $index]', got '[lindex $actual $index]'"
            break
        }
    }
    report tiny [expr {$mismatch eq ""}] $mismatch
}

# Check that bad input fails with the right message and no output
foreach {name phrase} {
    garbled      "line 4: cannot parse connection"
    unknown_cell "line 4: unknown cell sg13g2_inv_3"
    bad_pin      "line 4: sg13g2_inv_1 has no signal pin Z"
    open_pin     "line 4: pin B of gate is not connected"
    assigned     "line 4: cannot parse 'assign Y = A'"
} {
    puts "converting $name.sv, expecting a failure"
    lassign [convert $name] status message output
    if {$status == 0} {
        report $name 0 "exit status 0"
    } elseif {[string first $phrase $message] < 0} {
        report $name 0 "message '$message' lacks '$phrase'"
    } elseif {[file exists $output]} {
        report $name 0 "output written despite the failure"
    } else {
        report $name 1 ""
    }
}

# A file that the script did not write is never overwritten
puts "converting tiny.sv onto a foreign file, expecting a refusal"
set foreign [file join $scratch foreign.spice]
set channel [open $foreign w]
puts $channel "* a netlist of somebody else's"
close $channel
set status [catch {exec tclsh $script [file join $cases tiny.sv] $foreign 2>@1} message]
set channel [open $foreign r]
set kept [gets $channel]
close $channel
report foreign [expr {$status != 0 && $kept eq "* a netlist of somebody else's"}] "status $status, first line '$kept'"

puts "sv2spice: $passes passed, $failures failed"
exit [expr {$failures > 0}]
