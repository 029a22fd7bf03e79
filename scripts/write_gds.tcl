# Darter-Bank array to GDS

# load the drawn array
if {![file exists build/layout/darter_array.mag]} {
    puts "write_gds.tcl: no build/layout/darter_array.mag"
    quit -noprompt
}
addpath build/layout
load darter_array -silent

# write it beside the plots' other inputs
file mkdir build/plots
select top cell
gds write build/plots/darter_array.gds
puts "write_gds.tcl: wrote build/plots/darter_array.gds"
quit -noprompt
