# =============================================================================
# netlist.tcl  xschem batch netlisting of the leaf schematics
# =============================================================================

# Every name lives in procedures, because xschem keeps its own state in global
# variables (path among them) and a script at global level can overwrite it.

# xschem -q drops the script's own output, so a failure is also written to a
# file that make prints.
proc fail {message} {
  puts stderr "netlist.tcl: $message"
  set stream [open $::netlist_root/build/netlist/netlist.error w]
  puts $stream "netlist.tcl: $message"
  close $stream
  exit 1
}

# xschem still writes a netlist when the kit's symbols are not found, with a
# line "IS MISSING" for each device, so a missing kit stops here.
proc check_kit {} {
  foreach variable {PDK_ROOT PDK} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
      fail "$variable is not set; it must name the kit (PDK_ROOT=/opt/pdk, PDK=sky130A)"
    }
  }
  set library $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem
  if {![file isdirectory $library]} {
    fail "no xschem library at $library; check PDK_ROOT and PDK"
  }
}

proc check_symbols {cell netlist} {
  set stream [open $netlist]
  set lines [split [read $stream] "\n"]
  close $stream
  set missing {}
  foreach line $lines {
    if {[regexp {^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING} $line -> instance symbol]} {
      lappend missing "$instance ($symbol)"
    }
  }
  if {[llength $missing] > 0} {
    file rename -force $netlist $netlist.bad
    fail "$cell: symbols not found for [join $missing {, }]; netlist kept as $netlist.bad"
  }
}

proc netlist_cells {root cells} {
  set out $root/build/netlist
  foreach cell $cells {
    xschem load $root/xschem/$cell.sch
    xschem set netlist_name $cell.spice
    xschem netlist
    set netlist $out/$cell.spice
    if {![file exists $netlist]} {
      fail "no netlist written for $cell"
    }
    check_symbols $cell $netlist
    puts "netlist.tcl: $netlist"
  }
}

set netlist_root [file normalize [file dirname [info script]]/..]
file mkdir $netlist_root/build/netlist
file delete -force $netlist_root/build/netlist/netlist.error
check_kit

# The top cell must stay a .subckt, so the netlists can be included as they are
set top_is_subckt 1
set netlist_dir $netlist_root/build/netlist

netlist_cells $netlist_root $env(LOWBQ_CELLS)
exit 0
