# =============================================================================
# netlist.tcl  xschem batch netlisting of the leaf schematics
# =============================================================================

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/netlist
file mkdir $out

# The top cell must stay a .subckt, so the netlists can be included as they are
set top_is_subckt 1
set netlist_dir $out

foreach cell $env(LOWBQ_CELLS) {
  xschem load $root/xschem/$cell.sch
  xschem set netlist_name $cell.spice
  xschem netlist
  if {![file exists $out/$cell.spice]} {
    puts stderr "netlist.tcl: no netlist written for $cell"
    exit 1
  }
  puts "netlist.tcl: $out/$cell.spice"
}
exit 0
