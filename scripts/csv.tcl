# Darter-Bank CSV fields

# fields of one CSV line, where a quoted field may hold commas and doubled quotes
proc csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { fail "$where: a quoted field is not closed" }
    lappend fields $field
}

# A value that must be a finite number; fail is the calling script's own
proc number {value where} {
    if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
        fail "$where: '$value' is no number"
    }
    return $value
}
