# =============================================================================
# lowbq_gm.tcl  Magic layout of the lowbq_gm transconductor
# =============================================================================

# -----------------------------------------------------------------------------
# Size table
# -----------------------------------------------------------------------------
# The values must equal those of make_lowbq_gm.py. Where the schematic gives
# mult, W is the width of one unit and *_units is mult. Elsewhere W is the
# whole device, drawn as *_units units per side of nf fingers each.

# input pair M1/M2 (nfet_01v8_lvt)
set pair_w         16.0
set pair_l          4.5
set pair_units      2
set pair_nf         2

# loads M5/M6 (pfet_01v8_lvt), per schematic unit
set load_w          2.0
set load_l          2.0
set load_units     18
set load_nf         2   ;# schematic units in one drawn unit
set load_rows       2

# cascodes M7/M8 (pfet_01v8_lvt)
set casc_w         36.0
set casc_l          1.0
set casc_units      4
set casc_nf         2

# tail M3, bias diode M4 and M17 (nfet_01v8), per unit
set tail_w          4.0
set tail_l          4.0
set tail_units     36
set diode_units     4
set tail_rows       4

# CMFB tails M13/M14 (nfet_01v8)
set dda_tail_w      4.0
set dda_tail_l      8.0

# CMFB sense devices M9..M12 (nfet_01v8_lvt)
set sense_w         1.0
set sense_l         8.0

# CMFB mirror M15/M16 and cascode bias diode M18 (pfet_01v8_lvt)
set mirror_w        2.0
set mirror_l        4.0
set cbias_w         0.5
set cbias_l         4.0

# Miller capacitors C1/C2 (cap_mim_m3_1)
set cap_w          17.0
set cap_l          17.0

# -----------------------------------------------------------------------------
# Drawing rules, in internal units of 5 nm
# -----------------------------------------------------------------------------

set track_w        64
set track_pitch   140
set trunk_w        90
set trunk_pitch   150
set unit_gap      120
set row_margin    100
set ring_w        120
set tap_h         100
set ring_space    160
set group_gap     300
set well_margin   100

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out
foreach old [glob -nocomplain $out/*.mag] { file delete $old }
cd $out

proc finger {total count} { expr {round(double($total) / $count * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
  box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
             [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

proc via1 {x y} {
  rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
  rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
  rect via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
  rect metal3 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
  rect via2   [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
  rect metal3 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
  rect metal4 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
  rect via3   [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------
# Each generated cell is read back from its .mag to find the source/drain
# contacts and the gate contacts, which the wiring below lands on.

array set device {}

proc mag_rects {file layers} {
  set found {}
  set keep 0

  # Magic writes a cell at half resolution when every edge allows it
  set scale 2
  set handle [open $file]
  foreach line [split [read $handle] \n] {
    if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
      set scale [expr {2 * $num / $den}]
    } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
      set keep [expr {[lsearch -exact $layers $layer] >= 0}]
    } elseif {$keep && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
      lappend found [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
    }
  }
  close $handle
  return [lsort -integer -index 0 $found]
}

proc make_fet {key model w l nf} {
  global device
  set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
              w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
  load $name
  save $name
  set sd   [mag_rects $name.mag {ndiffc pdiffc}]
  set gate [mag_rects $name.mag {polycont}]
  set device($key) [list $name $sd $gate]
}

proc make_cap {key w l} {
  global device
  set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w $w l $l nx 1 ny 1 bconnect 1 tconnect 1]
  load $name
  save $name
  set device($key) [list $name [mag_rects $name.mag {metal3}] [mag_rects $name.mag {mimcapcontact}]]
}

set pair_finger [finger $pair_w [expr {$pair_units * $pair_nf}]]
set casc_finger [finger $casc_w [expr {$casc_units * $casc_nf}]]

# A load count that the finger count does not divide is drawn one finger a unit
if {$load_units % $load_nf != 0} { set load_nf 1 }

make_fet pair     nfet_01v8_lvt $pair_finger $pair_l   $pair_nf
make_fet pair_x   nfet_01v8_lvt $pair_finger $pair_l   1
make_fet load     pfet_01v8_lvt $load_w      $load_l   $load_nf
make_fet load_x   pfet_01v8_lvt $load_w      $load_l   1
make_fet casc     pfet_01v8_lvt $casc_finger $casc_l   $casc_nf
make_fet casc_x   pfet_01v8_lvt $casc_finger $casc_l   1
make_fet tail     nfet_01v8     $tail_w      $tail_l   1
make_fet dtail    nfet_01v8     $dda_tail_w  $dda_tail_l 1
make_fet sense    nfet_01v8_lvt $sense_w     $sense_l  1
make_fet mirror   pfet_01v8_lvt $mirror_w    $mirror_l 1
make_fet cbias    pfet_01v8_lvt $cbias_w     $cbias_l  1
make_cap cap      $cap_w $cap_l

# -----------------------------------------------------------------------------
# Placement patterns
# -----------------------------------------------------------------------------

# Common-centroid order ABBA for an even count per side, else ABAB
proc centroid {count} {
  set order {}
  if {$count % 2 == 0} {
    for {set i 0} {$i < $count / 2} {incr i} { lappend order A B B A }
  } else {
    for {set i 0} {$i < $count} {incr i} { lappend order A B }
  }
  return $order
}

proc alternate {source drain nf} {
  set nets [list $source]
  for {set i 0} {$i < $nf} {incr i} {
    lappend nets [expr {$i % 2 == 0 ? $drain : $source}]
  }
  return $nets
}

proc split_rows {order rows} {
  set per [expr {int(ceil([llength $order] / double($rows)))}]
  set result {}
  for {set r 0} {$r < $rows} {incr r} {
    lappend result [lrange $order [expr {$r * $per}] [expr {($r + 1) * $per - 1}]]
  }
  return $result
}

# -----------------------------------------------------------------------------
# Row builder
# -----------------------------------------------------------------------------
# A row is units side by side, source/drain tracks on metal2 below and gate
# tracks above. A unit is {device gate {nets of the contacts, left to right}};
# a gate of "-" ties the unit as a dummy to its contacts.

set tracks {}
set taps {}
set inst_count 0

proc build_row {x0 y0 units} {
  global device tracks taps tap_h track_pitch track_w unit_gap row_margin inst_count

  set below {}
  set above {}
  foreach unit $units {
    lassign $unit key gate nets
    foreach net $nets { if {[lsearch -exact $below $net] < 0} { lappend below $net } }
    if {$gate ne "-" && [lsearch -exact $above $gate] < 0} { lappend above $gate }
  }

  lappend taps $y0
  set track_y [dict create]
  set y [expr {$y0 + $tap_h + $row_margin}]
  foreach net $below {
    dict set track_y below,$net $y
    set y [expr {$y + $track_pitch}]
  }
  set contact_y [expr {$y + $row_margin}]

  set x $x0
  set gate_top 0
  set placed {}
  foreach unit $units {
    lassign $unit key gate nets
    lassign $device($key) name sd gates
    set dy [expr {$contact_y - [lindex $sd 0 1]}]
    set dx [expr {$x - [lindex $sd 0 0] + 12}]
    box values $dx $dy $dx $dy
    getcell $name child 0 0
    identify unit[incr inst_count]
    lappend placed [list $dx $dy $unit]
    set x [expr {$dx + [lindex $sd end 2] + 12 + $unit_gap}]
    foreach g $gates { set gate_top [expr {max($gate_top, $dy + [lindex $g 3] + 6)}] }
  }
  set right [expr {$x - $unit_gap}]

  set y [expr {$gate_top + $row_margin}]
  foreach net $above {
    dict set track_y above,$net $y
    set y [expr {$y + $track_pitch}]
  }
  set top [expr {$y - $track_pitch + $track_w / 2 + $row_margin}]

  foreach entry $placed {
    lassign $entry dx dy unit
    lassign $unit key gate nets
    lassign $device($key) name sd gates

    # source and drain down to their tracks
    foreach contact $sd net $nets {
      lassign $contact x1 y1 x2 y2
      set cx [expr {$dx + ($x1 + $x2) / 2}]
      set ty [dict get $track_y below,$net]
      rect metal1 [expr {$cx - 23}] [expr {$ty - 32}] [expr {$cx + 23}] [expr {$dy + $y2}]
      via1 $cx $ty
    }

    # gate contacts joined, then up to the gate track
    set gx1 [expr {$dx + [lindex $gates 0 0] - 12}]
    set gx2 [expr {$dx + [lindex $gates end 2] + 12}]
    set gy1 [expr {$dy + [lindex $gates 0 1] - 6}]
    set gy2 [expr {$dy + [lindex $gates 0 3] + 6}]
    rect metal1 $gx1 $gy1 $gx2 $gy2
    if {$gate eq "-"} {
      set sx1 [expr {$dx + [lindex $sd 0 0] - 6}]
      set sx2 [expr {$dx + [lindex $sd end 2] + 6}]
      rect metal1 $sx1 [expr {$dy + [lindex $sd 0 3]}] $sx2 $gy2
    } else {
      set cx [expr {($gx1 + $gx2) / 2}]
      set ty [dict get $track_y above,$gate]
      rect metal1 [expr {$cx - 23}] $gy1 [expr {$cx + 23}] [expr {$ty + 32}]
      via1 $cx $ty
    }
  }

  dict for {tag ty} $track_y {
    lappend tracks [list [lindex [split $tag ,] 1] $ty $x0 $right]
  }
  return [list $right $top]
}

# Guard ring of tap diffusion, contacted up to metal1
proc ring {kind x1 y1 x2 y2} {
  global ring_w
  if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
  set sides [list \
    [list $x1 $y1 $x2 [expr {$y1 + $ring_w}]] \
    [list $x1 [expr {$y2 - $ring_w}] $x2 $y2] \
    [list $x1 $y1 [expr {$x1 + $ring_w}] $y2] \
    [list [expr {$x2 - $ring_w}] $y1 $x2 $y2]]
  foreach {layer inset} [list $diff 0 $cont 30 locali 10 viali 30 metal1 15] {
    foreach side $sides {
      lassign $side a b c d
      rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
  }
}

# Tap strip under every row, joined to the ring at both ends, to keep every
# diffusion within the 15 um latch-up distance (LU.2, LU.3)
proc tap_strips {kind x1 y1 x2 y2} {
  global taps tap_h
  if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
  foreach y $taps {
    if {$y < $y1 || $y > $y2} { continue }
    rect $diff   $x1 $y $x2 [expr {$y + $tap_h}]
    rect $cont   [expr {$x1 + 30}] [expr {$y + 30}] [expr {$x2 - 30}] [expr {$y + $tap_h - 30}]
    rect locali  [expr {$x1 + 10}] [expr {$y + 10}] [expr {$x2 - 10}] [expr {$y + $tap_h - 10}]
  }
}

# -----------------------------------------------------------------------------
# Unit lists
# -----------------------------------------------------------------------------

proc dummy {key supply} {
  return [list $key - [list $supply $supply]]
}

proc share {total parts index} {
  expr {$total / $parts + ($index < $total % $parts ? 1 : 0)}
}

# tail array, the diodes and M17 in its centre column

set tail_rows_units {}
set tail_columns 0
for {set r 0} {$r < $tail_rows} {incr r} {
  set tail_count  [share $tail_units $tail_rows $r]
  set diode_count [share $diode_units $tail_rows [expr {$tail_rows - 1 - $r}]]
  set left  [expr {$r % 2 == 0 ? $tail_count / 2 : $tail_count - $tail_count / 2}]
  set right [expr {$tail_count - $left}]
  set units {}
  for {set i 0} {$i < $left} {incr i} { lappend units {tail ib {vss tail}} }
  for {set i 0} {$i < $diode_count / 2} {incr i} { lappend units {tail ib {vss ib}} }
  if {$r == $tail_rows / 2} {
    lappend units {tail ib {vss cascode_bias}}
  } else {
    lappend units [dummy tail vss]
  }
  for {set i [expr {$diode_count / 2}]} {$i < $diode_count} {incr i} { lappend units {tail ib {vss ib}} }
  for {set i 0} {$i < $right} {incr i} { lappend units {tail ib {vss tail}} }
  set tail_columns [expr {max($tail_columns, [llength $units])}]
  lappend tail_rows_units $units
}

# Shorter rows are filled with dummies, so the array stays rectangular
set filled {}
foreach units $tail_rows_units {
  while {[llength $units] < $tail_columns} {
    if {[llength $units] % 2 == 0} { set units [linsert $units 0 [dummy tail vss]] } else { lappend units [dummy tail vss] }
  }
  lappend filled [concat [list [dummy tail vss]] $units [list [dummy tail vss]]]
}
set tail_rows_units $filled

set dda_tail_units [list [dummy dtail vss] {dtail ib {vss dda_a}} {dtail ib {vss dda_b}} [dummy dtail vss]]

set sense_units [list [dummy sense vss] \
  {sense senp {dda_a mirror}} {sense vcm {dda_a cmfb}} \
  {sense vcm {dda_b cmfb}} {sense senn {dda_b mirror}} [dummy sense vss]]

# A matched pair in one row, centroid order, a dummy at each end
proc matched_row {key dummy_key supply units gate_a nets_a gate_b nets_b} {
  set row [list [dummy $dummy_key $supply]]
  foreach side [centroid $units] {
    if {$side eq "A"} {
      lappend row [list $key $gate_a $nets_a]
    } else {
      lappend row [list $key $gate_b $nets_b]
    }
  }
  lappend row [dummy $dummy_key $supply]
}

set pair_units_list [matched_row pair pair_x vss $pair_units \
  inp [alternate tail outn $pair_nf] inn [alternate tail outp $pair_nf]]

set casc_units_list [matched_row casc casc_x vdd $casc_units \
  cascode_bias [alternate load_n outn $casc_nf] cascode_bias [alternate load_p outp $casc_nf]]

set load_drawn [expr {$load_units / $load_nf}]
set load_rows_units {}
foreach order [split_rows [centroid $load_drawn] $load_rows] {
  set units [list [dummy load_x vdd]]
  foreach side $order {
    if {$side eq "A"} {
      lappend units [list load cmfb [alternate vdd load_n $load_nf]]
    } else {
      lappend units [list load cmfb [alternate vdd load_p $load_nf]]
    }
  }
  lappend units [dummy load_x vdd]
  lappend load_rows_units $units
}

set bias_units [list [dummy mirror vdd] {mirror mirror {vdd mirror}} \
  {mirror mirror {vdd cmfb}} [dummy mirror vdd] {cbias cascode_bias {vdd cascode_bias}}]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Miller capacitors on the left, a column of metal3 trunks, then the device
# groups stacked from the tail array up to the PMOS block.

load lowbq_gm
box values 0 0 0 0

set trunk_nets {vss vdd ib tail outp outn cmfb cascode_bias mirror dda_a dda_b load_n load_p}

lassign $device(cap) cap_name cap_m3 cap_top
set cap_left   [lindex $cap_m3 0 0]
set cap_right  [tcl::mathfunc::max {*}[lmap r $cap_m3 {lindex $r 2}]]
set cap_bottom [tcl::mathfunc::min {*}[lmap r $cap_m3 {lindex $r 1}]]
set cap_height [expr {-2 * $cap_bottom}]
set cap_x      [expr {-$cap_left}]
set trunk_x0   [expr {$cap_x + $cap_right + 400}]
set group_x    [expr {$trunk_x0 + [llength $trunk_nets] * $trunk_pitch + 200}]
set row_x      [expr {$group_x + $ring_w + $ring_space}]

# NMOS bias group: tail array, CMFB tails, CMFB sense row
set y [expr {$ring_w + $ring_space}]
set width 0
set group_bottom 0
foreach units [concat $tail_rows_units [list $dda_tail_units $sense_units]] {
  lassign [build_row $row_x $y $units] right y
  set width [expr {max($width, $right)}]
}
set bias_ring [list $group_x $group_bottom [expr {$width + $ring_space + $ring_w}] [expr {$y + $ring_space + $ring_w}]]
ring p {*}$bias_ring
tap_strips p {*}$bias_ring

# input pair
set group_bottom [expr {[lindex $bias_ring 3] + $group_gap}]
set y [expr {$group_bottom + $ring_w + $ring_space}]
lassign [build_row $row_x $y $pair_units_list] right y
set pair_ring [list $group_x $group_bottom [expr {$right + $ring_space + $ring_w}] [expr {$y + $ring_space + $ring_w}]]
ring p {*}$pair_ring
tap_strips p {*}$pair_ring

# PMOS group in one n-well
set group_bottom [expr {[lindex $pair_ring 3] + $group_gap + $well_margin + 200}]
set y [expr {$group_bottom + $ring_w + $ring_space}]
set width 0
foreach units [concat [list $casc_units_list] $load_rows_units [list $bias_units]] {
  lassign [build_row $row_x $y $units] right y
  set width [expr {max($width, $right)}]
}
set pmos_ring [list $group_x $group_bottom [expr {$width + $ring_space + $ring_w}] [expr {$y + $ring_space + $ring_w}]]
ring n {*}$pmos_ring
tap_strips n {*}$pmos_ring
lassign $pmos_ring x1 y1 x2 y2
rect nwell [expr {$x1 - $well_margin - 80}] [expr {$y1 - $well_margin - 80}] \
           [expr {$x2 + $well_margin + 80}] [expr {$y2 + $well_margin + 80}]

set top [expr {[lindex $pmos_ring 3] + $well_margin + 80}]

# -----------------------------------------------------------------------------
# Trunks and tracks
# -----------------------------------------------------------------------------

set trunk_x [dict create]
foreach net $trunk_nets {
  dict set trunk_x $net [expr {$trunk_x0 + [lsearch $trunk_nets $net] * $trunk_pitch + $trunk_w / 2}]
}
dict for {net x} $trunk_x {
  rect metal3 [expr {$x - $trunk_w / 2}] 0 [expr {$x + $trunk_w / 2}] $top
}

foreach track $tracks {
  lassign $track net ty x1 x2
  if {[dict exists $trunk_x $net]} {
    set tx [dict get $trunk_x $net]
    rect metal2 [expr {$tx - 45}] [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
    via2 $tx $ty
  } else {
    rect metal2 $x1 [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
  }
}

# supply tracks tie the rings on their left side
foreach track $tracks {
  lassign $track net ty
  foreach {supply ring_box} [list vss $bias_ring vss $pair_ring vdd $pmos_ring] {
    lassign $ring_box x1 y1 x2 y2
    if {$net eq $supply && $ty > $y1 && $ty < $y2} {
      via1 [expr {$x1 + $ring_w / 2}] $ty
    }
  }
}

# -----------------------------------------------------------------------------
# Miller capacitors
# -----------------------------------------------------------------------------
# Each cap's bottom plate leaves on its metal4 strap at the right edge, and the
# top plate leaves upward on metal4 above that strap.

set cap_pitch [expr {$cap_height + 900}]
set top_x1 [lindex $cap_top 0 0]
set strap_x [expr {$cap_x + $cap_right - 48}]
foreach {cap_key bottom_net} {1 outp 2 outn} {
  set cy [expr {400 - $cap_bottom + ($cap_key - 1) * $cap_pitch}]
  box values $cap_x $cy $cap_x $cy
  getcell $cap_name child 0 0
  identify C$cap_key

  set tx [dict get $trunk_x $bottom_net]
  rect metal4 $strap_x [expr {$cy - 45}] [expr {$tx + 45}] [expr {$cy + 45}]
  via3 $tx $cy

  set wire_y [expr {$cy + $cap_height / 2 + 200}]
  set plate_x [expr {$cap_x + $top_x1 + 200}]
  set tx [dict get $trunk_x cmfb]
  rect metal4 $plate_x [expr {$cy}] [expr {$plate_x + 100}] [expr {$wire_y + 45}]
  rect metal4 $plate_x [expr {$wire_y - 45}] [expr {$tx + 45}] [expr {$wire_y + 45}]
  via3 $tx $wire_y
}

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

set ports {inp inn outp outn senp senn vcm ib vdd vss}

proc port_label {net index} {
  global trunk_x tracks top
  if {[dict exists $trunk_x $net]} {
    set x [dict get $trunk_x $net]
    box values [expr {$x - 40}] [expr {$top - 200}] [expr {$x + 40}] [expr {$top - 120}]
    label $net c metal3
  } else {
    set track [lsearch -inline -index 0 $tracks $net]
    lassign $track net ty x1 x2
    box values [expr {$x1 + 40}] [expr {$ty - 20}] [expr {$x1 + 120}] [expr {$ty + 20}]
    label $net c metal2
  }
  if {$index > 0} {
    port make $index
  }
}

set index 0
foreach net $ports { port_label $net [incr index] }
foreach net $trunk_nets {
  if {[lsearch -exact $ports $net] < 0} { port_label $net 0 }
}

# -----------------------------------------------------------------------------
# Save and check
# -----------------------------------------------------------------------------

select top cell
set bbox [box values]
puts [format "lowbq_gm.tcl: cell %.2f x %.2f um" \
  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
  [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
save lowbq_gm

drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
if {$errors eq ""} { set errors 0 }
puts "lowbq_gm.tcl: $errors DRC errors"
if {$errors > 0} {
  foreach {rule boxes} [drc listall why] {
    puts stderr "  $rule ([llength $boxes])"
  }
  exit 1
}
quit -noprompt
