#!/usr/bin/env tclsh
# Scoring test table
#
# Writes base.tbl, a small waveform table in ngspice's wrdata layout, from the breakpoints below.
# Run: tclsh tests/cases/score/make_table.tcl > tests/cases/score/base.tbl

set times {0 10.0 10.1 10.15 10.2 10.25 10.3 10.35 10.4 10.5 10.55 10.6 10.7 11.0 11.2 11.4 12.0 19.0 20.0 20.1 20.2 20.25 20.3 20.35 20.7 20.75 20.8 21.0 22.0 29.0 30.0}

# breakpoints {ns volts}; the value holds before the first and after the last
set wave(v(vdd))        {{0 1.2}}
set wave(v(vdda))       {{0 1.2}}
set wave(v(clka))       {{10.0 0} {10.1 1.2} {19.0 1.2} {20.0 0} {20.1 1.2}}
set wave(v(xdut.wla5))  {{10.1 0} {10.2 1.2} {10.5 1.2} {10.6 0}}
set wave(v(xdut.wla6))  {{20.1 0} {20.2 1.2} {20.7 1.2} {20.8 0}}
set wave(v(xdut.wlb5))  {{10.2 0} {10.3 1.2} {10.4 1.2} {10.5 0}}

# port B's sense enable rises at 10.2 ns, before its row 5 wordline
set wave(v(xdut.xportb.se)) {{10.15 0} {10.25 1.2} {10.6 1.2} {10.7 0}}

# read 0xA5 in cycle 0 (bit 7 slowest), then 0x5A in cycle 1 (bit 1 slowest)
set wave(v(qa0)) {{10.6 0} {11.0 1.2} {20.8 1.2} {21.0 0}}
set wave(v(qa1)) {{21.0 0} {22.0 1.2}}
set wave(v(qa2)) {{11.0 0} {11.2 1.2} {20.8 1.2} {21.0 0}}
set wave(v(qa3)) {{20.8 0} {21.0 1.2}}
set wave(v(qa4)) {{20.8 0} {21.0 1.2}}
set wave(v(qa5)) {{11.2 0} {11.4 1.2} {20.8 1.2} {21.0 0}}
set wave(v(qa6)) {{20.8 0} {21.0 1.2}}
set wave(v(qa7)) {{11.4 0} {12.0 1.2} {20.8 1.2} {21.0 0}}

# sense enable of port A at 10.3 and 20.3 ns, 150 ps after each wordline; column 0 splits by 120 mV
# (a 1 read) and 200 mV (a 0 read), and the falling line keeps 0.6 and 1.0 mV/ps until the wordline closes
set wave(v(xdut.xporta.se)) {{10.25 0} {10.35 1.2} {12.0 1.2} {19.0 0} {20.25 0} {20.35 1.2}}
set wave(v(xdut.blab0)) {{10.1 1.2} {10.3 1.08} {10.55 0.93} {11.0 1.2}}
set wave(v(xdut.bla0))  {{20.1 1.2} {20.3 1.0} {20.75 0.55} {21.0 1.2}}

# cumulative charge in coulombs: 46 fC in cycle 0 and 55 fC in cycle 1 from VDDA, 100 fC from VDD
set wave(qvdda) {{10.0 0} {12.0 46e-15} {20.0 46e-15} {22.0 101e-15}}
set wave(qvdd)  {{10.0 0} {30.0 100e-15}}

proc level {points t} {
    set previous [lindex $points 0]
    if {$t <= [lindex $previous 0]} { return [lindex $previous 1] }
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
        set previous $point
    }
    return [lindex $previous 1]
}

set names [lsort [array names wave]]
puts [join [concat time $names] " "]
foreach t $times {
    set row [list [format %.6e [expr {$t * 1e-9}]]]
    foreach name $names { lappend row [format %.6e [level $wave($name) $t]] }
    puts [join $row " "]
}
