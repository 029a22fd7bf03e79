#!/usr/bin/env tclsh
# Port front end through OpenROAD
#
# usage: tclsh scripts/flow.tcl ?WORK_DIR?
#        tclsh scripts/flow.tcl -parse ROUTE_LOG FINAL_REPORT

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {slow fast}

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set text [read $in]
    close $in
    return $text
}

# The last value of a pattern in a text, or fail
proc last_count {text pattern what path} {
    set counts [regexp -all -inline -line $pattern $text]
    if {![llength $counts]} { fail "$path holds no $what" }
    return [lindex $counts end]
}

# Read the routing DRC and antenna violations from the detailed router's log (5_2_route.log), as its last
# DRC count and the last antenna check after routing.
proc route_violations {path} {
    set text [read_text $path]
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        fail "$path does not show the detailed routing complete"
    }
    set drc [last_count $text {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "DRC count" $path]
    set antenna [last_count $text {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "antenna count" $path]
    return [expr {$drc + $antenna}]
}

# Read the worst setup and hold slack over the corners, and the count of slew, capacitance and fanout
# violators, from the report that flow/final_report.tcl writes on the extracted layout (6_frontend.rpt).
# Setup covers recovery and clock gating checks, and hold covers removal.
proc final_figures {path} {
    global corners
    set lines [split [read_text $path] "\n"]
    set first [lsearch -exact $lines "Electrical checks"]
    set last [lsearch -exact $lines "End of electrical checks"]
    if {$first < 0 || $last < $first} { fail "$path holds no complete list of electrical violators" }

    # slack of each path, by corner and check
    set corner ""
    set check ""
    set worst [dict create]
    foreach line [lrange $lines 0 [expr {$first - 1}]] {
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            if {$corner ni $corners} { fail "$path names an unknown corner $corner" }
            set check ""
            continue
        }
        if {[regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line -> kind]} {
            if {$corner eq ""} { fail "$path has a path group before any corner" }
            set check [expr {$kind eq "max_delay/setup" ? "setup" : "hold"}]
            continue
        }
        if {[regexp {^\S+.*\s(\S+) \((MET|VIOLATED)\)$} $line -> slack state]} {
            if {$check eq ""} { fail "$path has a path outside any group" }
            if {![string is double -strict $slack]} { fail "$path has a garbled slack: $line" }
            if {($slack < 0) != ($state eq "VIOLATED")} { fail "$path has a slack of $slack marked $state" }
            set key [list $corner $check]
            if {![dict exists $worst $key] || $slack < [dict get $worst $key]} { dict set worst $key $slack }
        }
    }

    # worst of the corners, each of which must report both checks
    foreach check {setup hold} {
        set slacks {}
        foreach corner $corners {
            if {![dict exists $worst [list $corner $check]]} { fail "$path has no $check slack at $corner" }
            lappend slacks [dict get $worst [list $corner $check]]
        }
        dict set result $check [tcl::mathfunc::min {*}$slacks]
    }

    # one violator a line
    set electrical 0
    foreach line [lrange $lines $first $last] {
        if {[string match "*(VIOLATED)" [string trimright $line]]} { incr electrical }
    }
    dict set result electrical $electrical
    return $result
}

proc print_figures {route_log final_report} {
    set violations [route_violations $route_log]
    set final [final_figures $final_report]
    puts [format "setup_slack_ns = %.3f" [dict get $final setup]]
    puts [format "hold_slack_ns = %.3f" [dict get $final hold]]
    puts "violations = [expr {$violations + [dict get $final electrical]}]"
}

# Report-only mode
if {[lindex $argv 0] eq "-parse"} {
    if {[llength $argv] != 3} { fail "usage: flow.tcl -parse ROUTE_LOG FINAL_REPORT" }
    print_figures [lindex $argv 1] [lindex $argv 2]
    exit 0
}
if {[llength $argv] > 1} { fail "usage: flow.tcl ?WORK_DIR?" }

# Refuse a work folder outside build/flow
set base [file join $root build flow]
set work $base
if {[llength $argv] == 1} { set work [file normalize [lindex $argv 0]] }
if {$work ne $base && [string first "$base/" $work] != 0} { fail "$work is not under $base" }
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
}

# Clear the previous run
set design ihp-sg13g2/darter_frontend/base
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder $design]
}
file mkdir $work

# Keep the final images' runtime folder in the work folder too, instead of /tmp.
set runtime [file join $work runtime]
file mkdir $runtime
file attributes $runtime -permissions 0700
set env(XDG_RUNTIME_DIR) $runtime

# Run the flow from the work folder, so that stray files land there too
set log [file join $work flow.log]
puts "flow.tcl: running OpenROAD-flow-scripts, log in $log"
cd $work
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base \
    FLOW_HOME=$env(FLOW_HOME) finish]
if {[catch {exec {*}$command >& $log}]} {
    puts stderr [join [lrange [split [read_text $log] "\n"] end-30 end] "\n"]
    fail "the flow failed, see $log"
}
puts "flow.tcl: flow finished"

# CPU time of every finished child, the flow's tools included
set stat [read_text /proc/self/stat]
set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
set ticks [exec getconf CLK_TCK]
set cpu [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]

print_figures [file join $work logs $design 5_2_route.log] [file join $work reports $design 6_frontend.rpt]
puts [format "cpu_s = %.1f" $cpu]
