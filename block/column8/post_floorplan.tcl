# column8 floorplan exit hook

# Release the hit latches, which eliminate_dead_logic has passed by now
set block [ord::get_db_block]
set released 0
foreach net [$block getNets] {
  if {![string match *.hit_q [$net getName]]} continue
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      [$iterm getInst] setDoNotTouch 0
      incr released
    }
  }
}
if {!$released} { error "post_floorplan.tcl: no hit latch found" }
puts "post_floorplan.tcl: released $released hit latches"
