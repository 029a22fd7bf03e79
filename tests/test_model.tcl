#!/usr/bin/env tclsh
# Tests of scripts/run_model.tcl and the energy plot

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases model]
set output [file join $root build tests model]

proc run {args} { run_script run_model.tcl {*}$args }

proc figures {output} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set found $name $value }
    return $found
}

proc near {found name expected tolerance} {
    expr {[dict exists $found $name] && abs([dict get $found $name] - $expected) <= $tolerance}
}

# Known answers of the stand-in, worked by hand: the replica current sets in 0.04 ns after the wordline,
# then the tracking bitline falls to its trip in 20 fF x 0.4 V / (2 x 20 uA) = 0.2 ns different-row and
# 20 x 0.4 / (2 x 16) = 0.25 ns same-row, so clock-to-Q is 0.61 + 0.23 + 0.04 + 0.2 + 0.05 + 0.3 =
# 1.43 ns and 1.48 ns. The bitline's current sets in 0.03 ns after the wordline, so the split at SE is
# 25 uA x 0.26 ns / 21 fF = 309.5 mV. The main bitlines swing 25 x 0.33 / 21 = 392.86 mV, so a read draws
# 1.1 x (8 x 21 x 0.39286 + 20 x 0.4) fJ = 81.4 fJ of precharge, and with all eight outputs flipping at
# 0.02 pJ, 1.6414 pJ in all; forced onto the same-row path the wordline stays 0.41 ns and the bitlines
# swing 452.38 mV (92.4 fJ), a saving of 11.905 %. The port is busy until the restore (0.7 ns) and the
# busy register's clear (0.05 ns) are over: 1.95 ns after a different-row read, 2.00 ns after a
# same-row one and 0.84 + 0.45 + 0.75 = 2.04 ns after a write.
puts "stand-in parameters"
lassign [run [file join $cases standin] $output] code text
check "stand-in runs" [expr {$code == 0}]
set found [figures $text]
check "clk_to_q_diff_ns is 1.43 within 1 ps" [near $found clk_to_q_diff_ns 1.43 0.001]
check "clk_to_q_same_ns is 1.48 within 1 ps" [near $found clk_to_q_same_ns 1.48 0.001]
check "same-row read is slower" [expr {[dict exists $found clk_to_q_same_ns] && [dict exists $found clk_to_q_diff_ns]
                                       && [dict get $found clk_to_q_same_ns] > [dict get $found clk_to_q_diff_ns]}]
check "split_diff_mv is 309.5" [near $found split_diff_mv 309.52 0.5]
check "wl_pulse_diff_ns is 0.36" [near $found wl_pulse_diff_ns 0.36 0.001]
check "energy_read_diff_pj is 1.6414" [near $found energy_read_diff_pj 1.6414 0.0005]
check "precharge_saving_pct is 11.905" [near $found precharge_saving_pct 11.905 0.01]
check "busy_read_diff_ns is 1.95" [near $found busy_read_diff_ns 1.95 0.001]
check "busy_read_same_ns is 2.00" [near $found busy_read_same_ns 2.00 0.001]
check "busy_write_ns is 2.04" [near $found busy_write_ns 2.04 0.001]
check "busy_ns takes the write, the longest" [near $found busy_ns 2.04 0.001]
check "min_cycle_ns is 1.2 x 2.04" [near $found min_cycle_ns 2.448 0.001]

# With a 0.2 ns write pulse the write is busy for 1.79 ns, so the same-row read is the longest
lassign [run [file join $cases slow_read] $output] code text
set found [figures $text]
check "busy_write_ns is 1.79 with a short write" [near $found busy_write_ns 1.79 0.001]
check "busy_ns takes the same-row read, the longest" [near $found busy_ns 2.00 0.001]
check "min_cycle_ns is 1.2 x 2.00" [near $found min_cycle_ns 2.40 0.001]

# Power on the power bench's pattern, worked by hand: the window from 12 to 52 ns holds seven
# different-row reads (7 x 1.4814 pJ), 32 output flips (24 on port A, 8 on port B, 0.02 pJ each) and
# ten input toggles (1 + 4 + 2 address bits on port A, 3 on port B, 0.004 pJ each), 11.0498 pJ in
# 40 ns. The bitlines take 7 x 81.4 fJ of it.
puts "power"
lassign [run [file join $cases standin] $output -power power] code text
check "power on the power pattern runs" [expr {$code == 0}]
set found [figures $text]
check "model_power_uw is 276.245" [near $found model_power_uw 276.245 0.01]
check "model_power_bitline_uw is 14.245" [near $found model_power_bitline_uw 14.245 0.01]
set events [file join $output power.events]
check "the window runs from port A's second edge to its sixth" [expr {[file isfile $events]
    && [string match "*\nfrom 12.0000\n*\nto 52.0000*" [read [set channel [open $events]]][close $channel]]}]

# one read of 0x55 over an output holding 0xAA, in a 10 ns window: 1.6414 pJ
lassign [run [file join $cases standin] $output -events [file join $cases events one_read.events]] code text
check "one read with eight flips is 164.14 uW" [near [figures $text] model_power_uw 164.14 0.01]
foreach {name label} {cut "a window that ends inside a read" order "events out of order" garbled "a garbled event"} {
    lassign [run [file join $cases standin] $output -events [file join $cases events $name.events]] code text
    check "$label fails" [expr {$code != 0}]
}
lassign [run [file join $cases standin] $output -events [file join $cases events none.events]] code text
check "a missing event file fails" [expr {$code != 0}]
lassign [run [file join $cases standin] $output -power nopattern] code text
check "an unknown pattern fails" [expr {$code != 0}]

# Long traffic: the 100 and 100 MHz sweep must cover the whole range of same-row shares
puts "long traffic"
set csv [file join $output energy_same_row.csv]
lassign [run [file join $cases standin] $output -traffic 200] code text
set found [figures $text]
check "long traffic runs" [expr {$code == 0}]
check "long traffic has no failure" [near $found long_traffic_failures 0 0]
check "long traffic raised no flag" [near $found long_traffic_flags 0 0]
check "long traffic checked reads" [expr {[dict exists $found long_traffic_reads_checked]
                                          && [dict get $found long_traffic_reads_checked] > 1000}]
set lines {}
if {[file isfile $csv]} {
    set channel [open $csv r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
}
check "CSV has its header" [expr {[lindex $lines 0] eq "sweep,clock_a_mhz,clock_b_mhz,offset_ns,same_row_request_pct,reads,same_row_reads,same_row_share,energy_pj_per_read,bitline_energy_pj_per_read"}]
check "CSV has 6 ratio points and 21 phase points" [expr {[llength $lines] == 28}]
set first [split [lindex $lines 7] ,]
set last [split [lindex $lines end] ,]
check "both ports' reads overlap at no offset" [expr {[lindex $first 0] eq "100/100" && [lindex $first 3] == 0 && [lindex $first 7] == 1}]
check "no read overlaps at 1 ns" [expr {[lindex $last 0] eq "100/100" && [lindex $last 3] == 1 && [lindex $last 7] == 0}]

puts "missing and garbled parameters"
lassign [run [file join $cases empty] $output] code text
check "missing params file fails" [expr {$code != 0}]
lassign [run [file join $cases garbled] $output] code text
check "params file without I_CELL_SAME_UA fails to compile" [expr {$code != 0 && [string match "*did not compile*" $text]}]

puts "arguments"
lassign [run [file join $cases standin] [file join $root tests cases model out]] code text
check "output folder outside build is refused" [expr {$code != 0 && ![file exists [file join $cases out]]}]
lassign [run [file join $cases standin]] code text
check "one argument is refused" [expr {$code != 0}]
lassign [run [file join $cases standin] $output -traffic 20] code text
check "too few cycles are refused" [expr {$code != 0}]
lassign [run [file join $cases standin] $output -traffic 200 -csv [file join $root tests cases model x.csv]] code text
check "a CSV outside build is refused" [expr {$code != 0 && ![file exists [file join $cases x.csv]]}]
lassign [run [file join $cases standin] $output -speed 3] code text
check "an unknown option is refused" [expr {$code != 0}]
lassign [run [file join $cases standin] $output] code text
check "no option gives the single reads alone" [expr {$code == 0 && [regexp -line {^clk_to_q_diff_ns = } $text]
                                                    && ![regexp -line {^long_traffic_failures = } $text]
                                                    && ![regexp -line {^model_power_uw = } $text]}]

# the energy plot: a picture from a good CSV, a failure on an old header or a share out of range
puts "energy plot"
set plots [file join $root tests cases plots]
set picture [file join $root build plots test_energy.png]
file delete $picture
set code [catch {exec tclsh [file join $root scripts plots.tcl] energy [file join $plots energy.csv] $picture 2>@1} text]
check "energy plot drawn" [expr {$code == 0 && [file size $picture] > 1000}]
foreach {name label} {energy_old.csv "an old header" energy_range.csv "a share above 1"} {
    set code [catch {exec tclsh [file join $root scripts plots.tcl] energy [file join $plots $name] $picture 2>@1} text]
    check "$label fails" [expr {$code != 0}]
}

finish test_model
