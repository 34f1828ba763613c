# Stands in for the platform's tapcell, which leaves the row ends without a tap.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } {
  utl::error FLW 911 "no tap cell $::env(TAP_CELL_NAME)"
}

# ROWS OUT
set rows_file $::env(OBJECTS_DIR)/tap_rows.txt
set taps_file $::env(OBJECTS_DIR)/taps.txt
set site_width 0
set handle [open $rows_file w]
foreach row [$block getRows] {
  set box [$row getBBox]
  puts $handle "[$row getName] [$box xMin] [$box xMax] [$box yMin] [$row getOrient]"
  set site_width [[$row getSite] getWidth]
}
close $handle

# POSITIONS
exec python3 -m tritbank.taps --rows $rows_file --dbu $dbu \
  --site [expr { double($site_width) / $dbu }] \
  --tap-width [expr { double([$master getWidth]) / $dbu }] \
  --out $taps_file >@ stdout

# TAPS IN
set handle [open $taps_file]
set count 0
while { [gets $handle line] >= 0 } {
  lassign $line row_name x y orient
  set inst [odb::dbInst_create $block $master "TAP_${row_name}_$count"]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus LOCKED
  incr count
}
close $handle
puts "placed $count taps of $::env(TAP_CELL_NAME)"
