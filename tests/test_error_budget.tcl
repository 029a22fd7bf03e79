#!/usr/bin/env tclsh
# Tests of scripts/error_budget.tcl

source [file join [file dirname [info script]] harness.tcl]
set cases [file join $root tests cases budget]
set scratch [file join $root build budget test]
set output [file join $scratch budget.rst]

proc run {args} { run_script error_budget.tcl {*}$args }

# copy the good run, then change one file of it
proc variant {name path pattern replacement} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases run] $folder
    set file [file join $folder run $path]
    set in [open $file r]
    set text [read $in]
    close $in
    set changed [regsub -line -- $pattern $text $replacement text]
    if {!$changed} { error "variant $name: '$pattern' is not in $path" }
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return [file join $folder run]
}

# a table row's cells after its label
proc cells {text label} {
    foreach line [split $text \n] {
        if {[string first $label $line] == 0} {
            return [regexp -all -inline {\S+} [string range $line [string length $label] end]]
        }
    }
    return {}
}

file delete -force $scratch
file mkdir $scratch

# known answers
# Port A has the larger replica term in the different-row mode and port B in the same-row mode. The lowest
# corner is ff_hot, in the middle of the different-row rows, and ss_cold, second of the same-row rows.
lassign [run $cases/run $cases/schematic $output] code log
check "budget runs" [expr {$code == 0}]
set text ""
if {[file exists $output]} {
    set in [open $output r]
    set text [read $in]
    close $in
}
foreach {label expected} {
    "Nominal split (mV)" {300.0 290.0}
    "Read cell mismatch, sigma (mV)" {10.0 15.0}
    "Read cell mismatch, 3 sigma (mV)" {30.0 45.0}
    "Tracking time, sigma (ps)" {10.00 10.00}
    "Bitline slope as the wordline closes (mV/ps)" {0.700 0.600}
    "Replica mismatch, 3 sigma (mV)" {21.0 18.0}
    "Mismatch, root sum of squares (mV)" {36.6 48.5}
    "Extraction, schematic minus extracted (mV)" {10.0 -5.0}
    "Corner spread, tt minus lowest corner (mV)" {20.0 30.0}
    "Margin above the 100 mV floor (mV)" {143.4 111.5}
    "Offset, sigma (mV)" {6.0}
    "Offset, 4 sigma (mV)" {24.0}
    "Lowest split (mV)" {260.0}
    "Split left above 4 sigma (mV)" {236.0}
} {
    check "$label = $expected" [expr {[lrange [cells $text $label] 0 [llength $expected]-1] eq $expected}]
}
check "replica ports named" [string match "*port A and port B*" $text]
check "corners named" [string match "*ff_hot and ss_cold*" $text]
check "array named as extracted" [string match "*column, tt, nominal, extracted*" $text]
check "offset verdict met" [string match "*at least 50 mV, met*" $text]

# a wide offset spread leaves too little split
set wide [variant wide values.csv {^(sense_offset_sigma,"tt, sigma of 3 samples"),6,} {\1,62,}]
lassign [run $wide $cases/schematic $output] code log
check "wide offset still writes" [expr {$code == 0}]
check "wide offset is missed" [string match "*leaves * mV of the lowest split, missed*" $log]

# port B and the last corner, fs_hot, once their values turn worse
set swapped [variant swapped column/tt/post.log {^slope_diff_b_mv_ps = 0.5$} {slope_diff_b_mv_ps = 2.0}]
set in [open [file join $swapped values.csv] r]
set values [read $in]
close $in
set values [string map {split_diff,ff_hot,280 split_diff,ff_hot,295 split_diff,fs_hot,290 split_diff,fs_hot,285} $values]
set out [open [file join $swapped values.csv] w]
puts -nonewline $out $values
close $out
lassign [run $swapped $cases/schematic $output] code log
set in [open $output r]
set text [read $in]
close $in
check "swapped runs" [expr {$code == 0}]
check "swapped replica 3 sigma = 24.0" [expr {[lindex [cells $text "Replica mismatch, 3 sigma (mV)"] 0] eq "24.0"}]
check "swapped port B named once" [string match "*3 samples, port B, extracted*" $text]
check "swapped corner fs_hot named" [string match "*fs_hot and ss_cold*" $text]
check "swapped spread = 15.0" [expr {[lindex [cells $text "Corner spread, tt minus lowest corner (mV)"] 0] eq "15.0"}]

# missing or garbled input must fail
set garbled [variant garbled values.csv {^split_diff,tt,300,} {split_diff,tt,3OO,}]
set short [variant short values.csv {^split_same,ss_cold,260,mV,schematic$} {split_same,ss_cold,260}]
set untracked [variant untracked column/tt_sample_2/post.log {^track_same_b_ps = 690$} {}]
set sloped [variant sloped column/tt/post.log {^slope_same_a_mv_ps = 0.4$} {slope_same_a_mv_ps = fast}]
set unquoted [variant unquoted values.csv {^sense_offset_sigma,"tt,} {sense_offset_sigma,tt,}]
set open [variant open values.csv {sigma of 3 samples"} {sigma of 3 samples}]
set nosigma [variant nosigma values.csv {sigma of 3 samples} {mean of 3 samples}]
set unsampled [variant unsampled values.csv {^split_same_mismatch,tt sample 3,300,mV,schematic$} {}]
set flat [file join $scratch flat]
file delete -force $flat
file mkdir $flat
file copy [file join $cases schematic] $flat
file copy -force [file join $cases run column tt cells.spice] [file join $flat schematic column tt cells.spice]
foreach {label arguments} [list \
    "garbled value" [list $garbled $cases/schematic $output] \
    "short line" [list $short $cases/schematic $output] \
    "tracking figure missing" [list $untracked $cases/schematic $output] \
    "garbled slope" [list $sloped $cases/schematic $output] \
    "sample count unequal" [list $unsampled $cases/schematic $output] \
    "offset where unquoted" [list $unquoted $cases/schematic $output] \
    "quote left open" [list $open $cases/schematic $output] \
    "offset without a sigma" [list $nosigma $cases/schematic $output] \
    "values missing" [list $cases/absent $cases/schematic $output] \
    "schematic run missing" [list $cases/run $cases/absent $output] \
    "schematic run extracted" [list $cases/run [file join $flat schematic] $output] \
    "output outside build/budget" [list $cases/run $cases/schematic [file join $root build budget.rst]] \
    "output climbing out" [list $cases/run $cases/schematic [file join $root build budget .. budget.rst]] \
    "output not rst" [list $cases/run $cases/schematic [file join $scratch budget.txt]] \
    "two arguments" [list $cases/run $cases/schematic] \
] {
    lassign [run {*}$arguments] code log
    check "$label fails" [expr {$code != 0}]
}
check "nothing written outside build/budget" [expr {![file exists [file join $root build budget.rst]]}]

finish error_budget
