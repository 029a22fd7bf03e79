#!/usr/bin/env tclsh
# Darter-Bank split error budget

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts csv.tcl]

proc fail {message} {
    puts stderr "error_budget.tcl: $message"
    exit 1
}

# read values.csv into rows: name -> list of {where value netlist}
proc read_values {path} {
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set header [gets $in]
    if {[string trim $header] ne "row,where,value,unit,netlist"} { fail "$path has no header row,where,value,unit,netlist" }
    set rows [dict create]
    set number 1
    while {[gets $in line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv_fields $line "$path line $number"]
        if {[llength $fields] != 5} { fail "$path line $number has [llength $fields] fields, not 5" }
        lassign $fields name where value - netlist
        dict lappend rows $name [list $where [number $value "$path line $number"] $netlist]
    }
    close $in
    return $rows
}

# figures printed as "name = number" in one run's log
proc read_figures {path} {
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set figures [dict create]
    while {[gets $in line] >= 0} {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value]} { dict set figures $name $value }
    }
    close $in
    return $figures
}

proc figure {path name} {
    set figures [read_figures $path]
    if {![dict exists $figures $name]} { fail "$path has no figure $name" }
    number [dict get $figures $name] "$path, $name"
}

# every value of a row at one place
proc row_at {rows name where} {
    if {![dict exists $rows $name]} { fail "values.csv has no row $name" }
    foreach pair [dict get $rows $name] {
        if {[lindex $pair 0] eq $where} { return [lindex $pair 1] }
    }
    fail "values.csv has no $name at $where"
}

proc samples_of {rows name} {
    if {![dict exists $rows $name]} { fail "values.csv has no row $name" }
    set values {}
    foreach pair [dict get $rows $name] {
        if {[regexp {^tt sample \d+$} [lindex $pair 0]]} { lappend values [lindex $pair 1] }
    }
    if {[llength $values] < 2} { fail "values.csv holds [llength $values] samples of $name, not at least 2" }
    return $values
}

proc sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {sqrt($sum / ($n - 1))}
}

# The extracted array is flat, while the schematic one calls darter_bitcell
proc netlist_of {folder} {
    set path [file join $folder cells.spice]
    if {[catch {open $path r} in]} { fail "cannot read $path" }
    set inside 0
    set found ""
    while {[gets $in line] >= 0} {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "darter_array"} {
            set inside 1
            set found extracted
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [lindex $words end] eq "darter_bitcell"} {
            set found schematic
        }
    }
    close $in
    if {$found eq ""} { fail "$path holds no darter_array" }
    return $found
}

proc format_mv {value} { format %.1f $value }

# one name where both modes agree
proc pair_of {first second} { expr {$first eq $second ? $first : "$first and $second"} }

# simple RST table from a header and rows of equal length
proc rst_table {header body} {
    set widths [lmap cell $header { string length $cell }]
    foreach row $body {
        set widths [lmap width $widths cell $row { expr {max($width, [string length $cell])} }]
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap width $widths cell $header { format %-*s $width $cell }] "  "]]
    lappend lines $rule
    foreach row $body {
        lappend lines [string trimright [join [lmap width $widths cell $row { format %-*s $width $cell }] "  "]]
    }
    lappend lines $rule
    join $lines \n
}

proc main {argv} {
    global root
    if {[llength $argv] != 3} { fail "usage: error_budget.tcl RUN_SPEC SCHEMATIC_SPEC OUTPUT.rst" }
    lassign $argv run schematic output

    # refuse any output outside build/budget
    set allowed [file join $root build budget]
    set target [file normalize $output]
    if {[string first $allowed/ $target] != 0 || [file extension $target] ne ".rst"} {
        fail "the budget is written only as an .rst file under $allowed, not to $output"
    }

    set rows [read_values [file join $run values.csv]]
    puts "error_budget: [dict size $rows] rows from [file join $run values.csv]"
    set nominal_folder [file join $run column tt]
    set nominal_netlist [netlist_of $nominal_folder]
    set schematic_folder [file join $schematic column tt]
    if {[netlist_of $schematic_folder] ne "schematic"} { fail "$schematic_folder did not simulate the schematic array" }
    set sample_folders [lsort -dictionary [glob -nocomplain -type d [file join $run column tt_sample_*]]]

    foreach mode {diff same} {
        set nominal($mode) [row_at $rows split_$mode tt]

        # read cell mismatch from the split samples
        set splits [samples_of $rows split_${mode}_mismatch]
        set count [llength $splits]
        if {[llength $sample_folders] != $count} {
            fail "[file join $run column] holds [llength $sample_folders] sample runs, values.csv $count samples of split_${mode}_mismatch"
        }
        set cell($mode) [sigma $splits]

        # replica mismatch of the worse port
        set replica($mode) -1
        foreach port {a b} {
            set times [lmap folder $sample_folders { figure [file join $folder post.log] track_${mode}_${port}_ps }]
            set slope [figure [file join $nominal_folder post.log] slope_${mode}_${port}_mv_ps]
            set term [expr {[sigma $times] * abs($slope)}]
            puts [format "error_budget: %s port %s tracking sigma %.2f ps at %.3f mV/ps" $mode [string toupper $port] [sigma $times] $slope]
            if {$term > $replica($mode)} {
                set replica($mode) $term
                set track($mode) [sigma $times]
                set rate($mode) $slope
                set worst_port($mode) [string toupper $port]
            }
        }
        set rss($mode) [expr {hypot(3 * $cell($mode), 3 * $replica($mode))}]

        set extraction($mode) [expr {[figure [file join $schematic_folder post.log] split_${mode}_mv] - $nominal($mode)}]

        # corner spread against the lowest corner
        set lowest ""
        foreach pair [dict get $rows split_$mode] {
            lassign $pair where value
            if {$lowest eq "" || $value < [lindex $lowest 1]} { set lowest [list $where $value] }
        }
        lassign $lowest corner($mode) bottom
        set spread($mode) [expr {$nominal($mode) - $bottom}]
        set margin($mode) [expr {$nominal($mode) - $rss($mode) - $spread($mode) - 100.0}]
        puts [format "error_budget: %s margin %.1f mV above the floor" $mode $margin($mode)]
    }

    # sense amplifier offset against the lowest split anywhere
    if {![dict exists $rows sense_offset_sigma]} { fail "values.csv has no row sense_offset_sigma" }
    set offset ""
    foreach entry [dict get $rows sense_offset_sigma] {
        lassign $entry where value offset_netlist
        if {[regexp {^tt, sigma of (\d+) samples$} $where - offset_samples]} { set offset $value }
    }
    if {$offset eq ""} { fail "values.csv has no sigma of sense_offset_sigma at tt" }
    set lowest ""
    foreach name {split_diff split_same split_diff_mismatch split_same_mismatch} {
        foreach pair [dict get $rows $name] {
            if {$lowest eq "" || [lindex $pair 1] < [lindex $lowest 2]} { set lowest [list $name {*}[lrange $pair 0 1]] }
        }
    }
    lassign $lowest low_row low_where low_split
    set spare [expr {$low_split - 4 * $offset}]
    set verdict [expr {$spare >= 50 ? "met" : "missed"}]
    puts [format "error_budget: 4-sigma offset %.1f mV leaves %.1f mV of the lowest split, %s" [expr {4 * $offset}] $spare $verdict]

    # write the tables
    set samples "[llength $sample_folders] samples"
    set column "column, tt"
    set body [list \
        [list "Nominal split (mV)" [format_mv $nominal(diff)] [format_mv $nominal(same)] "$column, nominal, $nominal_netlist"] \
        [list "Read cell mismatch, sigma (mV)" [format_mv $cell(diff)] [format_mv $cell(same)] "$column, $samples, $nominal_netlist"] \
        [list "Read cell mismatch, 3 sigma (mV)" [format_mv [expr {3 * $cell(diff)}]] [format_mv [expr {3 * $cell(same)}]] "$column, $samples, $nominal_netlist"] \
        [list "Tracking time, sigma (ps)" [format %.2f $track(diff)] [format %.2f $track(same)] "$column, $samples, [pair_of "port $worst_port(diff)" "port $worst_port(same)"], $nominal_netlist"] \
        [list "Bitline slope as the wordline closes (mV/ps)" [format %.3f $rate(diff)] [format %.3f $rate(same)] "$column, nominal, $nominal_netlist"] \
        [list "Replica mismatch, 3 sigma (mV)" [format_mv [expr {3 * $replica(diff)}]] [format_mv [expr {3 * $replica(same)}]] "tracking sigma times slope"] \
        [list "Mismatch, root sum of squares (mV)" [format_mv $rss(diff)] [format_mv $rss(same)] "both 3-sigma terms"] \
        [list "Extraction, schematic minus extracted (mV)" [format_mv $extraction(diff)] [format_mv $extraction(same)] "$column, nominal, schematic and $nominal_netlist"] \
        [list "Corner spread, tt minus lowest corner (mV)" [format_mv $spread(diff)] [format_mv $spread(same)] "column, [pair_of $corner(diff) $corner(same)], nominal, $nominal_netlist"] \
        [list "Margin above the 100 mV floor (mV)" [format_mv $margin(diff)] [format_mv $margin(same)] "nominal less mismatch and corner spread"] \
    ]
    set amplifier [list \
        [list "Offset, sigma (mV)" [format_mv $offset] "sense_offset, tt, $offset_samples samples, $offset_netlist"] \
        [list "Offset, 4 sigma (mV)" [format_mv [expr {4 * $offset}]] ""] \
        [list "Lowest split (mV)" [format_mv $low_split] "$low_row, $low_where, $nominal_netlist"] \
        [list "Split left above 4 sigma (mV)" [format_mv $spare] "at least 50 mV, $verdict"] \
    ]

    set text "Split error budget\n==================\n\n"
    append text "The bitline split at sense enable is set against the specification's 100 mV floor. The mismatch\n"
    append text "terms are added as a root sum of squares, and the corner spread is subtracted in full.\n"
    if {$nominal_netlist eq "extracted"} {
        append text "The extraction term is already inside the extracted nominal split, so it is shown and not\n"
        append text "subtracted again.\n"
    } else {
        append text "The nominal split comes from the schematic array, so the extraction term is not inside it.\n"
    }
    append text \n
    append text [rst_table {Term "Different row" "Same row" Source} $body]
    append text "\n\nThe sense amplifier is budgeted separately. Its 4-sigma offset must leave at least 50 mV of the\n"
    append text "lowest split at any corner or sample.\n\n"
    append text [rst_table {Term Value Source} $amplifier]
    append text \n

    file mkdir [file dirname $target]
    set out [open $target w]
    puts -nonewline $out $text
    close $out
    puts "error_budget: wrote $target"
}

main $argv
