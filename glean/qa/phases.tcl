# ----------------------------------------------------------------------
# phases.tcl    OpenROAD pin access of placements at set phases
# ----------------------------------------------------------------------

# settings written by glean/qa/phases.py
source $::env(GLEAN_PHASES_SETUP)

# ----------------------------------------------------------------------
# Design and floorplan as the platform's flow makes them
# ----------------------------------------------------------------------

foreach lef $phases(lefs) {
  read_lef $lef
}
read_verilog $phases(verilog)
link_design $phases(top)

initialize_floorplan -utilization $phases(utilization) -aspect_ratio 1 \
  -core_space $phases(core_space) -site $phases(site)
source $phases(tracks)
set_routing_layers -signal $phases(routing_layers)

set block [ord::get_db_block]
set tech  [ord::get_db_tech]
set core  [$block getCoreArea]
set core_x [$core xMin]
set core_y [$core yMin]

# glean/qa/phases.py reads every PHASES line strictly, so their words must not change.
puts "PHASES dbu [$block getDbUnitsPerMicron]"
puts "PHASES origin $core_x $core_y"

# Metal2 grid as make_tracks left it
set layer [$tech findLayer $phases(track_layer)]
if {$layer == "NULL"} {
  error "no layer $phases(track_layer) in the technology"
}
set grid [$block findTrackGrid $layer]
if {$grid == "NULL" || [$grid getNumGridPatternsX] != 1} {
  error "$phases(tracks) gives $phases(track_layer) no single x track pattern"
}
lassign [$grid getGridPatternX 0] track_origin track_count track_step
puts "PHASES tracks $phases(track_layer) $track_origin $track_step"

# rows from the bottom of the core
set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -index 0 $rows]
set site [[lindex $rows 0 1] getSite]
puts "PHASES site [$site getName] [$site getWidth] [$site getHeight]"

# ----------------------------------------------------------------------
# Placements
# ----------------------------------------------------------------------

foreach placement $phases(placements) {
  lassign $placement name orient column row_index
  set inst [$block findInst $name]
  if {$inst == "NULL"} {
    error "no instance $name in the design"
  }
  if {$row_index >= [llength $rows]} {
    error "$name needs row $row_index of a core with [llength $rows] rows"
  }
  set row    [lindex $rows $row_index 1]
  set row_x  [lindex [$row getOrigin] 0]
  set row_y  [lindex [$row getOrigin] 1]
  set x      [expr {$core_x + $column * [$site getWidth]}]
  set right  [expr {$row_x + [$row getSiteCount] * [$site getWidth]}]
  if {$x < $row_x || $x + [[$inst getMaster] getWidth] > $right} {
    error "$name at site $column does not fit in row $row_index"
  }

  $inst setOrient $orient
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
  set box [$inst getBBox]
  puts "PHASES placed $name [$inst getOrient] [$box xMin] [$box yMin] [$row getOrient]"
}

place_pins -hor_layers $phases(io_horizontal) -ver_layers $phases(io_vertical)

# ----------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------
# pin_access keeps no access points when it stops on an error, so counts
# are printed only after a run that completed.

if {[catch {pin_access} message]} {
  puts "PHASES pin_access failed [string map {"\n" " "} $message]"
} else {
  puts "PHASES pin_access complete"
  foreach placement $phases(placements) {
    set name [lindex $placement 0]
    set iterm [[$block findInst $name] findITerm $phases(pin)]
    puts "PHASES access $name [llength [$iterm getPrefAccessPoints]]"
  }
}
puts "PHASES end"
