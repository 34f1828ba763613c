# Runs before the floorplan, so every later stage reads the marks from the database.
# global_connect skips dont_touch instances, so the supplies are joined first.
source [file join [file dirname [info script]] supplies.tcl]

# TRIT PINS FROM THE CATALOG
set catalog [exec python3 -c {
from tritbank.catalog import CELLS
for cell in CELLS.values():
    print(cell.name, *[pin.name for pin in cell.pins if pin.kind == "trit"])
}]
set trit_pins [dict create]
foreach line [split $catalog "\n"] {
  dict set trit_pins [lindex $line 0] [lrange $line 1 end]
}

# DONT_TOUCH
set block [ord::get_db_block]
set trit_nets [dict create]
set marked_insts 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![dict exists $trit_pins $master] || [llength [dict get $trit_pins $master]] == 0 } {
    continue
  }
  foreach pin [dict get $trit_pins $master] {
    set iterm [$inst findITerm $pin]
    if { $iterm == "NULL" } {
      utl::error FLW 901 "[$inst getName] ($master) has no pin $pin"
    }
    set net [$iterm getNet]
    if { $net == "NULL" } {
      utl::error FLW 902 "trit pin [$inst getName]/$pin is not connected"
    }
    dict set trit_nets [$net getName] $net
  }
  $inst setDoNotTouch 1
  incr marked_insts
}
dict for {name net} $trit_nets {
  $net setDoNotTouch 1
}
if { $marked_insts == 0 } {
  utl::error FLW 903 "no instance with a trit pin"
}
puts "dont_touch on $marked_insts instances with a trit pin and [dict size $trit_nets] trit nets: [lsort [dict keys $trit_nets]]"
