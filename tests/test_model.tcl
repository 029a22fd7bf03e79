#!/usr/bin/env tclsh
# Tests of scripts/run_model.tcl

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
# 1.1 x (8 x 21 x 0.39286 + 20 x 0.4) fJ = 81.4 fJ of precharge and 1.4814 pJ in all; forced onto the
# same-row path the wordline stays 0.41 ns and the bitlines swing 452.38 mV (92.4 fJ), a saving of
# 11.905 %.
puts "stand-in parameters"
lassign [run [file join $cases standin] $output 200] code text
check "stand-in runs" [expr {$code == 0}]
set found [figures $text]
check "clk_to_q_diff_ns is 1.43 within 1 ps" [near $found clk_to_q_diff_ns 1.43 0.001]
check "clk_to_q_same_ns is 1.48 within 1 ps" [near $found clk_to_q_same_ns 1.48 0.001]
check "same-row read is slower" [expr {[dict exists $found clk_to_q_same_ns] && [dict exists $found clk_to_q_diff_ns]
                                       && [dict get $found clk_to_q_same_ns] > [dict get $found clk_to_q_diff_ns]}]
check "split_diff_mv is 309.5" [near $found split_diff_mv 309.52 0.5]
check "wl_pulse_diff_ns is 0.36" [near $found wl_pulse_diff_ns 0.36 0.001]
check "energy_read_diff_pj is 1.4814" [near $found energy_read_diff_pj 1.4814 0.0005]
check "precharge_saving_pct is 11.905" [near $found precharge_saving_pct 11.905 0.01]
check "long traffic has no failure" [near $found long_traffic_failures 0 0]
check "long traffic checked reads" [expr {[dict exists $found long_traffic_reads_checked]
                                          && [dict get $found long_traffic_reads_checked] > 1000}]
set csv [file join $output energy_vs_same_row.csv]
set header ""
if {[file isfile $csv]} {
    set channel [open $csv r]
    gets $channel header
    close $channel
}
check "CSV has its header" [expr {$header eq "same_row_fraction,energy_pj_per_read,bitline_energy_pj_per_read,reads"}]

puts "missing and garbled parameters"
lassign [run [file join $cases empty] $output 200] code text
check "missing params file fails" [expr {$code != 0}]
lassign [run [file join $cases garbled] $output 200] code text
check "params file without I_CELL_SAME_UA fails to compile" [expr {$code != 0 && [string match "*did not compile*" $text]}]

puts "arguments"
lassign [run [file join $cases standin] [file join $root tests cases model out] 200] code text
check "output folder outside build is refused" [expr {$code != 0 && ![file exists [file join $cases out]]}]
lassign [run [file join $cases standin]] code text
check "one argument is refused" [expr {$code != 0}]
lassign [run [file join $cases standin] $output 20] code text
check "too few cycles are refused" [expr {$code != 0}]
lassign [run [file join $cases standin] $output 0] code text
check "no cycles give the single reads alone" [expr {$code == 0 && [regexp -line {^clk_to_q_diff_ns = } $text]
                                                   && ![regexp -line {^long_traffic_failures = } $text]}]

finish test_model
