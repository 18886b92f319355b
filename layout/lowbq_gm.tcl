# =============================================================================
# lowbq_gm.tcl  Magic layout of the sliced lowbq_gm transconductor
# =============================================================================

# -----------------------------------------------------------------------------
# Size table
# -----------------------------------------------------------------------------
# The sizes must equal those of xschem/make_lowbq_gm_slice.py and
# xschem/lowbq_gm.sch. Every device is drawn as units of one finger, and a
# schematic mult of n is n units. The 5/3.3 pair devices are two units of 2.5
# each, so that each slice's pair is a cross-coupled quad.

# slice (four of them)
set pair_w          2.5    ;# M1/M2 nfet_01v8_lvt, 2 units each
set pair_l          3.3
set steer_w         1.0    ;# M9/M10 nfet_01v8
set steer_l         0.5
set dump_w          0.42   ;# M11/M12 pfet_01v8
set dump_l          0.5
set degen_l         6.75   ;# R1A/R1B/R2A/R2B res_high_po_0p69
set replica_l      15.0    ;# R3 res_high_po_0p69
set lead_w          7.0    ;# C1/C2 cap_mim_m3_1
set middle_w        4.0    ;# M19 nfet_01v8, 8 units
set middle_l        4.0
set half_w          4.0    ;# M3/M4 nfet_01v8, 8 units each
set half_l          8.0
set load_w          2.0    ;# M5/M6 pfet_01v8_lvt, 4 units each
set load_l          2.0
set casc_w          4.0    ;# M7/M8 pfet_01v8_lvt, 4 units each
set casc_l          1.0

# cell
set sense_w         1.5    ;# M40..M43 nfet_01v8_lvt
set sense_l         8.0
set dda_w           8.0    ;# M44/M45 nfet_01v8, 2 units each
set dda_l           8.0
set mirror_w        1.0    ;# M46/M47 pfet_01v8_lvt
set mirror_l        1.0
set cbias_w         0.5    ;# M12 pfet_01v8_lvt
set cbias_l         2.0
set cref_w          2.0    ;# M51 pfet_01v8_lvt, 4 units
set cref_l          2.0
set mcap_w         25.0    ;# M48 pfet_01v8, 10 units
set mcap_l         10.0
set comp_l         13.6    ;# R2 res_high_po_0p35, L = 27.2 as two units in series
set logic_w         1.0    ;# M17, M20, M22, M26, M27, M30..M33
set logic_l         0.5
set inv_w           0.5    ;# M21/M23 nfet_01v8
set inv_l           0.5

# -----------------------------------------------------------------------------
# Drawing rules, in internal units of 5 nm
# -----------------------------------------------------------------------------

set track_w        64
set track_pitch   140
set trunk_w        90
set trunk_pitch   150
set unit_gap      120
set res_gap       300
set row_margin    100
set ring_w        120
set tap_h         100
set ring_space    160
set group_gap     300
set well_margin   100
set well_gap      800
set cap_pitch    1900
set cap_space     600

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/layout
file mkdir $out
foreach old [glob -nocomplain $out/*.mag] { file delete $old }
cd $out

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
# Each generated cell is read back from its .mag to find the contacts that
# the wiring lands on. A transistor's are its source/drain and gate contacts,
# a resistor's its bottom and top heads.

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

proc make_fet {key model w l} {
  global device unit_gap
  set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
              w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
  load $name
  save $name
  set sd   [mag_rects $name.mag {ndiffc pdiffc}]
  set gate [mag_rects $name.mag {polycont}]
  set device($key) [list $name $sd $gate $unit_gap]
}

proc make_res {key model w l} {
  global device res_gap
  set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
              w $w l $l m 1 nx 1 guard 0 dummy 0]
  load $name
  save $name
  set heads [lsort -integer -index 1 [mag_rects $name.mag {xpolycontact}]]
  set device($key) [list $name [lrange $heads 0 0] [lrange $heads 1 1] $res_gap]
}

proc make_cap {key w l} {
  global device
  set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
              w $w l $l nx 1 ny 1 bconnect 1 tconnect 1]
  load $name
  save $name
  set device($key) [list $name [mag_rects $name.mag {metal3}] [mag_rects $name.mag {mimcapcontact}]]
}

make_fet pair     nfet_01v8_lvt $pair_w   $pair_l
make_fet steer    nfet_01v8     $steer_w  $steer_l
make_fet inv      nfet_01v8     $inv_w    $inv_l
make_fet nlogic   nfet_01v8_lvt $logic_w  $logic_l
make_fet middle   nfet_01v8     $middle_w $middle_l
make_fet half     nfet_01v8     $half_w   $half_l
make_fet dda      nfet_01v8     $dda_w    $dda_l
make_fet sense    nfet_01v8_lvt $sense_w  $sense_l
make_fet dump     pfet_01v8     $dump_w   $dump_l
make_fet plogic   pfet_01v8     $logic_w  $logic_l
make_fet pswitch  pfet_01v8_lvt $logic_w  $logic_l
make_fet load     pfet_01v8_lvt $load_w   $load_l
make_fet casc     pfet_01v8_lvt $casc_w   $casc_l
make_fet mirror   pfet_01v8_lvt $mirror_w $mirror_l
make_fet cbias    pfet_01v8_lvt $cbias_w  $cbias_l
make_fet cref     pfet_01v8_lvt $cref_w   $cref_l
make_fet mcap     pfet_01v8     $mcap_w   $mcap_l
make_res degen    res_high_po_0p69 0.69 $degen_l
make_res rdegen   res_high_po_0p69 0.69 $replica_l
make_res comp     res_high_po_0p35 0.35 $comp_l
make_cap lead     $lead_w $lead_w

# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------
# The order of the trunks, left to right. outp and outn sit mirrored about
# cmfb, inp and inn about vcm, and grounded shield strips flank them and
# the sense inputs, so that neither side of a pair couples more than the
# other to cmfb or to a net that carries supply ripple.

set ports {inp inn outp outn senp senn vcm cmfb ib en1 en2 vdd vss}

set trunk_order {vss ib shield4 inp vcm inn shield5 senp shield6 senn shield7}
foreach k {0 1 2 3} {
  lappend trunk_order load_n$k source_p$k source_n$k load_p$k tail$k
}
lappend trunk_order replica_source replica_tail replica_switch replica_drain load_bias \
  en1b load1 en1 shield0 outp shield1 cmfb shield2 outn shield3 en2 load2 en2b \
  mirror dda_a dda_b cascode_bias vdd comp_ref compensation
set shields [dict create shield0 {outp outn cmfb} shield1 {outp outn cmfb} shield2 {outp outn cmfb} \
  shield3 {outp outn cmfb} shield4 {inp inn} shield5 {inp inn senp senn} shield6 {senp senn} shield7 {senp senn}]

# The order of the tracks in a row, bottom to top. In every row that holds
# them, outn and outp lie side by side, and each slice's n and p nets lie
# mirrored about them, between nets that carry the same supply ripple. The
# sources lie mirrored about vss, so that both sides of a slice see the same
# capacitance to ground.
set track_order {ib inp senp vcm senn inn tail0 tail1 tail2 tail3 replica_source}
foreach k {0 1 2 3} { lappend track_order source_p$k }
lappend track_order vss
foreach k {3 2 1 0} { lappend track_order source_n$k }
lappend track_order replica_tail replica_switch replica_drain
foreach k {3 2 1 0} { lappend track_order load_n$k drain_n$k }
lappend track_order outn outp
foreach k {0 1 2 3} { lappend track_order drain_p$k load_p$k }
lappend track_order load_bias vdd en1b load1 en1 cmfb en2 load2 en2b mirror dda_a dda_b cascode_bias \
  comp_ref compensation

# The two nets of each differential pair
set partner [dict create outp outn outn outp inp inn inn inp senp senn senn senp]
foreach k {0 1 2 3} {
  dict set partner load_n$k load_p$k
  dict set partner load_p$k load_n$k
  dict set partner source_p$k source_n$k
  dict set partner source_n$k source_p$k
}

# Nets of one slice, labelled with the schematic's flat names
set slice_nets {source_p source_n tail drain_n drain_p load_n load_p mid_p mid_n}

# gates of each slice's loads and switches
set load_gate {cmfb load1 load2 load2}
set slice_on  {vdd en1 en2 en2}

# -----------------------------------------------------------------------------
# Row builder
# -----------------------------------------------------------------------------
# A row is units side by side, source/drain tracks on metal2 below and gate
# tracks above. A unit is {device gate {nets of the contacts, left to right}};
# a gate of "-" ties the unit as a dummy to its contacts. A resistor's bottom
# head is its contact below and its top head its gate.

set tracks {}
set first_contact [dict create]
set taps {}
set rows {}
set inst_count 0

proc by_track {nets} {
  lsort -command {apply {{a b} {
    global track_order
    expr {[lsearch -exact $track_order $a] - [lsearch -exact $track_order $b]}
  }}} $nets
}

proc build_row {x0 y0 units} {
  global device tracks taps rows tap_h track_pitch track_w row_margin inst_count first_contact

  set below {}
  set above {}
  foreach unit $units {
    lassign $unit key gate nets
    foreach net $nets { if {[lsearch -exact $below $net] < 0} { lappend below $net } }
    if {$gate ne "-" && [lsearch -exact $above $gate] < 0} { lappend above $gate }
  }
  set below [by_track $below]
  set above [by_track $above]
  lappend rows [lsort -unique [concat $below $above]]

  lappend taps $y0
  set track_y [dict create]
  set reach [dict create]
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
    lassign $unit key gate nets align
    lassign $device($key) name sd gates gap
    set dy [expr {$contact_y - [lindex $sd 0 1]}]
    set dx [expr {$x - [lindex $sd 0 0] + 12}]

    # an aligned unit puts its first contact over the riser of its net
    set net [lindex $nets 0]
    if {$align eq "align" && [dict exists $first_contact $net]} {
      set dx [expr {max($dx, [dict get $first_contact $net] - ([lindex $sd 0 0] + [lindex $sd 0 2]) / 2)}]
    }
    box values $dx $dy $dx $dy
    getcell $name child 0 0
    identify unit[incr inst_count]
    lappend placed [list $dx $dy $unit]
    set x [expr {$dx + [lindex $sd end 2] + 12 + $gap}]
    foreach g $gates { set gate_top [expr {max($gate_top, $dy + [lindex $g 3] + 6)}] }
  }
  set right [expr {$x - $gap}]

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
      dict lappend reach below,$net $cx
      if {![dict exists $first_contact $net]} { dict set first_contact $net $cx }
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
      dict lappend reach above,$gate $cx
    }
  }

  dict for {tag ty} $track_y {
    set xs [expr {[dict exists $reach $tag] ? [dict get $reach $tag] : {}}]
    lappend tracks [list [lindex [split $tag ,] 1] $ty $x0 $right $xs [llength $rows]]
  }
  return [list $right $top]
}

# Rows stacked from y0 up inside a guard ring of the given kind
proc build_group {kind x0 y0 row_list} {
  global ring_w ring_space
  set y [expr {$y0 + $ring_w + $ring_space}]
  set row_x [expr {$x0 + $ring_w + $ring_space}]
  set first [llength $::taps]
  set width 0
  foreach units $row_list {
    lassign [build_row $row_x $y $units] right y
    set width [expr {max($width, $right)}]
  }
  set box [list $x0 $y0 [expr {$width + $ring_space + $ring_w}] [expr {$y + $ring_space + $ring_w}]]
  ring $kind {*}$box
  tap_strips $kind $box [lrange $::taps $first end]
  return $box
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
proc tap_strips {kind box ys} {
  global tap_h
  lassign $box x1 y1 x2 y2
  if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
  foreach y $ys {
    rect $diff   $x1 $y $x2 [expr {$y + $tap_h}]
    rect $cont   [expr {$x1 + 30}] [expr {$y + 30}] [expr {$x2 - 30}] [expr {$y + $tap_h - 30}]
    rect locali  [expr {$x1 + 10}] [expr {$y + 10}] [expr {$x2 - 10}] [expr {$y + $tap_h - 10}]
  }
}

proc nwell_over {box} {
  global well_margin
  lassign $box x1 y1 x2 y2
  rect nwell [expr {$x1 - $well_margin - 80}] [expr {$y1 - $well_margin - 80}] \
             [expr {$x2 + $well_margin + 80}] [expr {$y2 + $well_margin + 80}]
}

# -----------------------------------------------------------------------------
# Unit lists
# -----------------------------------------------------------------------------

proc dummy {key supply} {
  return [list $key - [list $supply $supply]]
}

proc repeat {count unit} {
  lrepeat $count $unit
}

# Tail array: each slice's half tails (ABBA) around its middle tail, one row
# of the slice on each side of the bias diode row
proc tail_row {k} {
  set a [list half ib [list vss source_p$k]]
  set b [list half ib [list vss source_n$k]]
  set m [list middle ib [list vss tail$k]]
  concat [list [dummy half vss]] [list $a $b $b $a] [repeat 4 $m] [list $a $b $b $a] [list [dummy half vss]]
}

set replica_row [concat [repeat 3 [dummy half vss]] [list [dummy middle vss]] \
  [repeat 2 {half ib {vss replica_source}}] [repeat 2 {middle ib {vss replica_tail}}] \
  [repeat 2 {half ib {vss replica_source}}] [list [dummy middle vss]] [repeat 3 [dummy half vss]]]

set diode_row [concat [list [dummy half vss]] [repeat 2 {middle ib {vss comp_ref}}] \
  [list {dda ib {vss dda_a}} {dda ib {vss dda_b}} {middle ib {vss cascode_bias}} {middle ib {vss ib}}] \
  [repeat 4 {middle ib {vss comp_ref}}] \
  [list {middle ib {vss ib}} {middle ib {vss cascode_bias}} {dda ib {vss dda_b}} {dda ib {vss dda_a}}] \
  [repeat 2 {middle ib {vss comp_ref}}] [list [dummy half vss]]]

set tail_rows [list $replica_row [tail_row 3] [tail_row 2] [tail_row 1] [tail_row 0] $diode_row \
  [tail_row 0] [tail_row 1] [tail_row 2] [tail_row 3] $replica_row]

# Input pairs: a cross-coupled quad for each slice, slice 0's quad in the
# middle and the replica pair's two halves at the ends, one on inp and one
# on inn, as the pair units beside them. A quad keeps its slice's drain
# wiring short, because the drain nets reach the output while the slice is on.
set quad_order {3 1 0 2}

proc pair_unit {side k} {
  if {$side eq "A"} {
    list pair inp [list source_p$k drain_n$k]
  } else {
    list pair inn [list source_n$k drain_p$k]
  }
}
set replica_half_a {pair inp {replica_source replica_switch}}
set replica_half_b {pair inn {replica_source replica_switch}}
set pair_first  [list [dummy pair vss]]
set pair_second [list [dummy pair vss]]
foreach k $quad_order {
  lappend pair_first  [pair_unit A $k] [pair_unit B $k]
  lappend pair_second [pair_unit B $k] [pair_unit A $k]
}
lappend pair_first  $replica_half_a [dummy pair vss]
lappend pair_second $replica_half_b [dummy pair vss]

# Degeneration: each side of a slice is two halves in series, placed ABBA
# under the slice's quad, so that both sides share one centroid
set res_row [list {degen vss {vss}}]
foreach k $quad_order {
  lappend res_row [list degen mid_p$k [list source_p$k]] [list degen mid_n$k [list source_n$k]] \
    [list degen tail$k [list mid_n$k]] [list degen tail$k [list mid_p$k]]
}
lappend res_row {degen vss {vss}} {rdegen replica_tail {replica_source}} {comp comp_mid {cmfb}} {comp compensation {comp_mid}}

# Current steering in the quad order; replica switch and the enable
# inverters' pull-downs
set steer_row [list [dummy steer vss]]
foreach k $quad_order {
  set on [lindex $slice_on $k]
  lappend steer_row [list steer $on [list drain_n$k outn] align] [list steer $on [list drain_p$k outp] align]
}
lappend steer_row [dummy steer vss] {steer vdd {replica_switch load_bias}} \
  {inv en1 {vss en1b}} {inv en2 {vss en2b}}

# CMFB sense pairs
set sense_row [list [dummy sense vss] {sense senp {dda_a mirror}} {sense vcm {dda_a cmfb}} \
  {sense vcm {dda_b cmfb}} {sense senn {dda_b mirror}} [dummy sense vss]]

# The enables' gate tracks stay out of the sense row, where they would lie
# beside one sense input only
set switch_row [list [dummy nlogic vss] {nlogic en1 {load_bias load1}} {nlogic en2 {load_bias load2}} [dummy nlogic vss]]

# Dump switches in the quad order, and the enable logic
set dump_row [list [dummy dump vdd]]
foreach k $quad_order {
  set on [lindex $slice_on $k]
  lappend dump_row [list dump $on [list drain_n$k vdd] align] [list dump $on [list drain_p$k vdd] align]
}
lappend dump_row [dummy dump vdd] {plogic en1 {vdd en1b}} {plogic en2 {vdd en2b}} \
  {plogic en1 {vdd load1}} {plogic en2 {vdd load2}}

set pbias_row [list [dummy mirror vdd] {mirror mirror {vdd mirror}} {mirror mirror {vdd cmfb}} \
  [dummy mirror vdd] {cbias cascode_bias {vdd cascode_bias}} {*}[repeat 4 {cref comp_ref {vdd comp_ref}}] \
  {pswitch en1b {load1 load_bias}} {pswitch en2b {load2 load_bias}}]

# Loads and cascodes: rows alternate, each two mirrored halves of a quad per
# slice like the pairs, the replica's units at the row's ends
proc pmos_row {key} {
  global load_gate
  foreach k {0 1 2 3} {
    if {$key eq "load"} {
      set a($k) [list load [lindex $load_gate $k] [list vdd load_n$k]]
      set b($k) [list load [lindex $load_gate $k] [list vdd load_p$k]]
    } else {
      set a($k) [list casc cascode_bias [list load_n$k outn]]
      set b($k) [list casc cascode_bias [list load_p$k outp]]
    }
  }
  if {$key eq "load"} {
    set replica {load load_bias {vdd replica_drain}}
  } else {
    set replica {casc cascode_bias {replica_drain load_bias}}
  }
  set row [list [dummy $key vdd] $replica]
  foreach k {3 2 1 0} { lappend row $a($k) }
  foreach k {0 1 2 3} { lappend row $b($k) }
  foreach k {3 2 1 0} { lappend row $b($k) }
  foreach k {0 1 2 3} { lappend row $a($k) }
  lappend row $replica [dummy $key vdd]
}

set pmos_rows [list $dump_row $pbias_row]
foreach index {0 1} {
  lappend pmos_rows [pmos_row load] [pmos_row casc]
}

# Compensation capacitor in its own well on the compensation node
set mcap_row [repeat 10 {mcap comp_ref {compensation compensation}}]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# A column of metal3 trunks on the left, then the groups stacked from the
# tail array up to the compensation capacitor. The lead capacitors stand in a
# column to the right of the pair group and reach their trunks on metal4.

load lowbq_gm
box values 0 0 0 0

set group_x 0
set trunk_count 0

# Nets of more than one row or group are on a trunk; the trunk column width
# is known once the rows are listed, so the groups are placed after it.
proc count_nets {row_lists} {
  set seen [dict create]
  foreach units $row_lists {
    set nets {}
    foreach unit $units {
      lassign $unit key gate unit_nets
      lappend nets {*}$unit_nets
      if {$gate ne "-"} { lappend nets $gate }
    }
    foreach net [lsort -unique $nets] { dict incr seen $net }
  }
  return $seen
}

set all_rows [concat $tail_rows [list $switch_row $sense_row $steer_row $pair_first $pair_second $res_row] \
  $pmos_rows [list $mcap_row]]
set seen [count_nets $all_rows]
set trunk_nets {}
foreach net $trunk_order {
  set rows_of [expr {[dict exists $seen $net] ? [dict get $seen $net] : 0}]
  if {$rows_of > 1 || [string match source_* $net] || [dict exists $shields $net] ||
      ([lsearch -exact $ports $net] >= 0 && $rows_of > 0)} {
    lappend trunk_nets $net
  }
}
set local_nets {comp_mid}
foreach k {0 1 2 3} { lappend local_nets drain_n$k drain_p$k mid_p$k mid_n$k }

foreach net [dict keys $seen] {
  if {[lsearch -exact $trunk_order $net] < 0 && [lsearch -exact $local_nets $net] < 0} {
    puts stderr "lowbq_gm.tcl: net $net has no place in the trunk order"
    exit 1
  }
}

set trunk_x0 200
set group_x  [expr {$trunk_x0 + [llength $trunk_nets] * $trunk_pitch + 300}]

# NMOS tail array
set tail_ring [build_group p $group_x 0 $tail_rows]

# Pairs, degeneration, switches and CMFB sense
set pair_bottom [expr {[lindex $tail_ring 3] + $group_gap}]
set pair_ring [build_group p $group_x $pair_bottom \
  [list $switch_row $sense_row $res_row $pair_first $pair_second $steer_row]]

# PMOS group in one n-well
set pmos_bottom [expr {[lindex $pair_ring 3] + $group_gap + $well_margin + 200}]
set pmos_ring [build_group n $group_x $pmos_bottom $pmos_rows]
nwell_over $pmos_ring

# Compensation capacitor in a well of its own
set mcap_bottom [expr {[lindex $pmos_ring 3] + $well_gap + 2 * ($well_margin + 80)}]
set mcap_ring [build_group n $group_x $mcap_bottom [list $mcap_row]]
nwell_over $mcap_ring


# -----------------------------------------------------------------------------
# Trunks and tracks
# -----------------------------------------------------------------------------

# Each trunk runs only from its lowest to its highest track, which keeps the
# outputs' wiring capacitance low. A track runs from its trunk to its last
# contact, or to its partner's if that lies further, so that the two nets of
# a differential pair carry tracks of one length.
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
  dict set trunk_x $net [expr {$trunk_x0 + $index * $trunk_pitch + $trunk_w / 2}]
  incr index
}

set span [dict create]
foreach track $tracks {
  lassign $track net ty
  if {![dict exists $trunk_x $net]} { continue }
  if {[dict exists $span $net]} {
    lassign [dict get $span $net] low high
    dict set span $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
  } else {
    dict set span $net [list $ty $ty]
  }
}

foreach track $tracks {
  lassign $track net ty x1 x2
  if {[lsearch -exact $local_nets $net] >= 0} {
    continue
  } elseif {[dict exists $trunk_x $net]} {
    set tx [dict get $trunk_x $net]
    set xs [lindex $track 4]
    if {[dict exists $partner $net]} {
      foreach other $tracks {
        if {[lindex $other 0] eq [dict get $partner $net] && [lindex $other 5] == [lindex $track 5]} {
          lappend xs {*}[lindex $other 4]
        }
      }
    }
    if {[llength $xs] > 0} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + 32}] }
    rect metal2 [expr {$tx - 45}] [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
    via2 $tx $ty
  } else {
    rect metal2 $x1 [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
  }
}

# A local net's rows are joined by a metal3 riser at its first contact in
# its lowest row, and each of its tracks runs only as far as it needs.
set riser_at [dict create]
set riser_y [dict create]
foreach net $local_nets {
  set own [lsort -integer -index 1 [lsearch -all -inline -index 0 $tracks $net]]
  set riser_x [lindex $own 0 4 0]
  dict set riser_at $net $riser_x
  dict set riser_y $net [lindex $own 0 1]
  foreach track $own {
    lassign $track net ty x1 x2 xs
    set left  [tcl::mathfunc::min $riser_x {*}$xs]
    set right [tcl::mathfunc::max $riser_x {*}$xs]
    rect metal2 [expr {$left - 32}] [expr {$ty - $track_w / 2}] [expr {$right + 32}] [expr {$ty + $track_w / 2}]
    via2 $riser_x $ty
  }
  set low  [lindex $own 0 1]
  set high [lindex $own end 1]
  rect metal3 [expr {$riser_x - 45}] [expr {$low - 45}] [expr {$riser_x + 45}] [expr {$high + 45}]
}

# Supply tracks tie the rings on their left side
foreach track $tracks {
  lassign $track net ty
  foreach {supply ring_box} [list vss $tail_ring vss $pair_ring vdd $pmos_ring compensation $mcap_ring] {
    lassign $ring_box x1 y1 x2 y2
    if {$net eq $supply && $ty > $y1 && $ty < $y2} {
      via1 [expr {$x1 + $ring_w / 2}] $ty
    }
  }
}

# -----------------------------------------------------------------------------
# Lead capacitors
# -----------------------------------------------------------------------------
# Each slice's two capacitors stand together, plates crossed. The top plate
# leaves to the left at mid-height, and the bottom plate's strap at the right
# edge runs up over the capacitor and then left.

lassign $device(lead) cap_name cap_m3 cap_top
set cap_left   [tcl::mathfunc::min {*}[lmap r $cap_m3 {lindex $r 0}]]
set cap_right  [tcl::mathfunc::max {*}[lmap r $cap_m3 {lindex $r 2}]]
set cap_bottom [tcl::mathfunc::min {*}[lmap r $cap_m3 {lindex $r 1}]]
set cap_upper  [tcl::mathfunc::max {*}[lmap r $cap_m3 {lindex $r 3}]]
set plate_x1   [lindex $cap_top 0 0]
set strap_x    [expr {$cap_right - 48}]

set cap_x [expr {[lindex $pair_ring 2] + $cap_space - $cap_left}]
set cap_y [expr {[lindex $pair_ring 1] + $ring_w + $ring_space - $cap_bottom}]
set caps {}
set taps_of_caps {}
foreach k {0 1 2 3} {
  set first  [list source_p$k source_n$k]
  set second [list source_n$k source_p$k]
  if {$k % 2 == 0} { lappend caps $first $second } else { lappend caps $second $first }
}

foreach nets $caps {
  lassign $nets top_net bottom_net
  box values $cap_x $cap_y $cap_x $cap_y
  getcell $cap_name child 0 0
  identify lead[incr inst_count]

  set tx [dict get $trunk_x $top_net]
  rect metal4 [expr {$tx - 45}] [expr {$cap_y - 45}] [expr {$cap_x + $plate_x1 + 200}] [expr {$cap_y + 45}]
  via3 $tx $cap_y
  lappend taps_of_caps [list $top_net $cap_y]

  set tx [dict get $trunk_x $bottom_net]
  set wire_y [expr {$cap_y + $cap_upper + 200}]
  rect metal4 [expr {$cap_x + $strap_x - 48}] [expr {$cap_y}] [expr {$cap_x + $strap_x + 48}] [expr {$wire_y + 45}]
  rect metal4 [expr {$tx - 45}] [expr {$wire_y - 45}] [expr {$cap_x + $strap_x + 48}] [expr {$wire_y + 45}]
  via3 $tx $wire_y
  lappend taps_of_caps [list $bottom_net $wire_y]

  set cap_y [expr {$cap_y + $cap_pitch}]
}

# -----------------------------------------------------------------------------
# Trunks and labels
# -----------------------------------------------------------------------------
# Every port is on a trunk, labelled at its upper end.

foreach tap $taps_of_caps {
  lassign $tap net y
  lassign [dict get $span $net] low high
  dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Each shield runs along the trunks it guards, from the vss track next
# below them, and is tied to every vss track that passes under it.
dict for {net guards} $shields {
  set guarded [lmap other $guards { dict get $span $other }]
  set low  [tcl::mathfunc::min {*}[lmap s $guarded { lindex $s 0 }]]
  set high [tcl::mathfunc::max {*}[lmap s $guarded { lindex $s 1 }]]
  set below [lmap track [lsearch -all -inline -index 0 $tracks vss] {
    expr {[lindex $track 1] < $low ? [lindex $track 1] : [continue]}
  }]
  set low [tcl::mathfunc::max {*}$below]
  dict set span $net [list $low $high]
  foreach track [lsearch -all -inline -index 0 $tracks vss] {
    set ty [lindex $track 1]
    if {$ty >= $low && $ty < $high} { via2 [dict get $trunk_x $net] $ty }
  }
}

dict for {net x} $trunk_x {
  lassign [dict get $span $net] low high
  set high [expr {max($high, $low + 200)}]
  dict set span $net [list $low $high]
  rect metal3 [expr {$x - $trunk_w / 2}] [expr {$low - 45}] [expr {$x + $trunk_w / 2}] [expr {$high + 45}]
}

proc port_label {net index} {
  global trunk_x span
  set x [dict get $trunk_x $net]
  set high [lindex [dict get $span $net] 1]
  box values [expr {$x - 40}] [expr {$high - 40}] [expr {$x + 40}] [expr {$high + 40}]
  label $net c metal3
  port make $index
}

set index 0
foreach net $ports { port_label $net [incr index] }

# Each slice's own nets carry the schematic's flat names
foreach k {0 1 2 3} {
  foreach name $slice_nets {
    set net $name$k
    if {[dict exists $trunk_x $net]} {
      set x [dict get $trunk_x $net]
      set y [lindex [dict get $span $net] 0]
      box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
      label xslice${k}_$name c metal3
    } else {
      set y [dict get $riser_y $net]
      set x [dict get $riser_at $net]
      box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
      label xslice${k}_$name c metal2
    }
  }
}

# -----------------------------------------------------------------------------
# Save and check
# -----------------------------------------------------------------------------

select top cell
set bbox [box values]
puts [format "lowbq_gm.tcl: cell %.2f x %.2f um, %d trunks" \
  [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
  [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] [llength $trunk_nets]]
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
