# Darter-Bank test harness

set root [file normalize [file join [file dirname [info script]] ..]]
set failures 0
set passes 0

proc check {label ok} {
    global failures passes
    if {$ok} { incr passes; puts "ok   $label" } else { incr failures; puts "FAIL $label" }
}

# Run one of the project's scripts and return its exit code and output
proc run_script {script args} {
    global root
    set code [catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]
    list $code $output
}

# Print the count and exit non-zero on any failure
proc finish {name} {
    global failures passes
    puts "$name: $passes passed, $failures failed"
    exit [expr {$failures > 0}]
}
