# Netlist kept as written

# Replace the flow's dead-logic and buffer removal with a report, because ngspice simulates the same file.
# The dummy decode's loads drive no pin by design, and the clock and READY buffers are sized by hand.
namespace eval ::keep_netlist {}
foreach command {eliminate_dead_logic remove_buffers} {
  if {[info commands ::keep_netlist::$command] ne ""} continue
  rename ::$command ::keep_netlist::$command
  proc ::$command {args} "
    puts \"keep_netlist: $command skipped, \[llength \[\[ord::get_db_block\] getInsts\]\] instances kept\"
  "
}
