# column8 floorplan hook

# Connect the supplies first, because global_connect skips dont_touch instances (ODB-0383)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Find the instances to keep
set block [ord::get_db_block]
set kept {}
set own 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  set name [$inst getName]
  if {[string match zarcol_* $master]} {
    lappend kept $inst
    incr own
  } elseif {[string match *.u_ripple $name]} {
    lappend kept $inst
  }
}

# Keep the hit latches, which nothing reads yet, from eliminate_dead_logic. The floorplan's own
# hook releases them again, because a dont_touch load stops buffering of CLR_B and the hit clocks.
set latches {}
foreach net [$block getNets] {
  if {![string match *.hit_q [$net getName]]} continue
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} { lappend latches [$iterm getInst] }
  }
}

# Keep the bias and bus nets from the resizer
set nets {}
foreach name {VBIAS VPBIAS bus0 bus1 bus2 bus3} {
  set net [$block findNet $name]
  if {$net eq "NULL"} { error "pre_floorplan.tcl: net $name not found" }
  lappend nets $net
}

# Stop on a netlist without them
if {$own == 0} { error "pre_floorplan.tcl: no zarcol_* instance found" }
if {[llength $kept] == $own} { error "pre_floorplan.tcl: no ripple buffer found" }
if {![llength $latches]} { error "pre_floorplan.tcl: no hit latch found" }

# Mark them dont_touch
foreach inst [concat $kept $latches] { $inst setDoNotTouch 1 }
foreach net $nets { $net setDoNotTouch 1 }
puts "pre_floorplan.tcl: dont_touch on $own zarcol_* instances, [expr {[llength $kept] - $own}] ripple buffers,\
  [llength $latches] hit latches and [llength $nets] nets"
