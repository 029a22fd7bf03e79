# Darter-Bank tests of the read waveform picture

source [file join [file dirname [info script]] harness.tcl]

set cases [file join $root tests cases waves]
set picture [file join $root build plots test_read_waves.png]
set panels [list "different row,0,3,v(xdut.wla9)" "same row,3,3,v(xdut.wla6)"]

# figure printed for one panel, or an empty string
proc figure {text label name} {
    if {[regexp -line "^read_waves: $label: .*$name (\[-0-9.\]+)" $text -> value]} { return $value }
    return ""
}

proc near {value expected} {
    expr {$value ne "" && abs($value - $expected) <= 0.5}
}

# check a known read of each polarity: BL falls in the first, BLB in the second
puts "known reads"
file delete $picture
lassign [run_script read_waves.tcl [file join $cases read.txt] $picture {*}$panels] code text
check "picture drawn" [expr {$code == 0 && [file exists $picture] && [file size $picture] > 2000}]
foreach {label name expected} {
    "different row" wordline 500.0 "different row" "sense enable" 1000.0 "different row" split 250.0 "different row" Q 1300.0
    "same row" wordline 600.0 "same row" "sense enable" 1200.0 "same row" split 150.0 "same row" Q 1500.0
} {
    check "$label $name is $expected" [near [figure $text $label $name] $expected]
}

# refuse inputs that are missing, garbled or out of order
puts "bad inputs"
foreach {name label} {
    missing_se.txt "a table without sense enable"
    garbled.txt "a value that is no number"
    unordered.txt "a time that goes back"
    absent.txt "a missing table"
} {
    lassign [run_script read_waves.tcl [file join $cases $name] $picture {*}$panels] code text
    check "$label fails" [expr {$code != 0}]
}

# refuse windows without a read, a wordline that never rises, and a picture outside the plot folders
puts "bad windows"
set good [file join $cases read.txt]
lassign [run_script read_waves.tcl $good $picture "late,5.5,0.4,v(xdut.wla6)"] code text
check "a window without a clock edge fails" [expr {$code != 0}]
lassign [run_script read_waves.tcl $good $picture "wrong row,0,3,v(xdut.wla6)"] code text
check "a wordline that stays low fails" [expr {$code != 0}]
lassign [run_script read_waves.tcl $good $picture "short,0,3"] code text
check "a panel without its wordline fails" [expr {$code != 0}]
lassign [run_script read_waves.tcl $good [file join $root doc test_read_waves.png] {*}$panels] code text
check "a picture outside the plot folders is refused" [expr {$code != 0 && ![file exists [file join $root doc test_read_waves.png]]}]

finish test_read_waves
