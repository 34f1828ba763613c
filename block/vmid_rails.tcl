set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDbUnitsPerMicron]
set net [$block findNet VMID]
if { $net == "NULL" } {
  utl::error FLW 921 "no VMID net"
}
set met2 [$tech findLayer met2]
set met3 [$tech findLayer met3]
set met4 [$tech findLayer met4]
set via2 [$tech findVia M2M3_PR]
set via3 [$tech findVia M3M4_PR]

proc um { value } {
  upvar dbu dbu
  return [expr { round($value * $dbu) }]
}

set rail_centre [um 1.36]  ;# the cells' VMID pin, which lines up in flipped rows
set rail_half [um 0.13]
set pad_half [um 0.2]
set via_pitch [um 0.4]
set via_inset [um 0.2]  ;# first via centre from the stripe edge

# VMID STRIPES
# pdngen cuts each VMID stripe on met4 back to its met5 crossings, because no VMID pin lies below it,
# so every stripe is drawn again over the full height of the rows.
set stripes {}
foreach swire [$net getSWires] {
  foreach box [$swire getWires] {
    if { ![$box isVia] && [$box getTechLayer] == $met4 } {
      lappend stripes [list [$box xMin] [$box xMax]]
    }
  }
}
set stripes [lsort -integer -index 0 -unique $stripes]
if { [llength $stripes] == 0 } {
  utl::error FLW 922 "pdngen drew no VMID stripe on met4"
}
if { [$block findBTerm VMID] == "NULL" } {
  utl::error FLW 923 "pdngen made no VMID pin"
}

set rows [$block getRows]
set bottom [[[lindex $rows 0] getBBox] yMin]
set top [[[lindex $rows end] getBBox] yMax]
set swire [odb::dbSWire_create $net ROUTED]
foreach stripe $stripes {
  lassign $stripe x0 x1
  odb::dbSBox_create $swire $met4 $x0 $bottom $x1 $top STRIPE
}

# RAILS AND STACKS
# One met2 and one met3 pad cover all vias of a stack, because a pad per via leaves gaps under the
# metal spacing rules (m2.2, m3.2, m3.6).
set stacks 0
foreach row $rows {
  set box [$row getBBox]
  set y [expr { [$box yMin] + $rail_centre }]
  odb::dbSBox_create $swire $met2 [$box xMin] [expr { $y - $rail_half }] [$box xMax] [expr { $y + $rail_half }] STRIPE
  foreach stripe $stripes {
    lassign $stripe x0 x1
    odb::dbSBox_create $swire $met2 $x0 [expr { $y - $pad_half }] $x1 [expr { $y + $pad_half }] STRIPE
    odb::dbSBox_create $swire $met3 $x0 [expr { $y - $pad_half }] $x1 [expr { $y + $pad_half }] STRIPE
    for { set x [expr { $x0 + $via_inset }] } { $x + $via_inset <= $x1 } { incr x $via_pitch } {
      odb::dbSBox_create $swire $via2 $x $y STRIPE
      odb::dbSBox_create $swire $via3 $x $y STRIPE
    }
    incr stacks
  }
}
puts "VMID: [llength $rows] met2 rails, [llength $stripes] met4 stripes, $stacks via stacks"
