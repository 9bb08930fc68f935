# ----------------------------------------------------------------------
# power_grid_rails.tcl    Power grid Metal2 beside placed cell Metal2
# ----------------------------------------------------------------------

# settings written by probes/power_grid_rails.py
source $::env(GLEAN_RAILS_SETUP)

# ----------------------------------------------------------------------
# Design, floorplan and power grid as the platform's flow makes them
# ----------------------------------------------------------------------

foreach lef $rails(lefs) {
  read_lef $lef
}
read_verilog $rails(verilog)
link_design $rails(top)

initialize_floorplan -die_area $rails(die) -core_area $rails(core) -site $rails(site)
source $rails(tracks)

# the flow builds the grid before placement, so the cells are placed after it
source $rails(pdn)
pdngen

set block [ord::get_db_block]
set core  [$block getCoreArea]

# probes/power_grid_rails.py reads every RAILS line strictly, so their words must not change.
puts "RAILS dbu [$block getDbUnitsPerMicron]"
puts "RAILS core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"

# ----------------------------------------------------------------------
# Power grid shapes
# ----------------------------------------------------------------------

proc cut_layer {via} {
  foreach box [$via getBoxes] {
    if {[[$box getTechLayer] getType] == "CUT"} {
      return [[$box getTechLayer] getName]
    }
  }
  error "via [$via getName] has no cut"
}

set stripes {}
foreach net [$block getNets] {
  if {![$net isSpecial]} {
    continue
  }
  set name [$net getName]
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {

      # via boxes sit on the via's origin
      if {[$sbox isVia]} {
        set via [$sbox getBlockVia]
        if {$via == "NULL"} {
          set via [$sbox getTechVia]
        }
        lassign [$sbox getViaXY] x y
        set cut [cut_layer $via]
        foreach box [$via getBoxes] {
          if {[[$box getTechLayer] getName] != "Metal2"} {
            continue
          }
          puts "RAILS grid $name [$via getName] $cut [expr {$x + [$box xMin]}]\
                [expr {$y + [$box yMin]}] [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]"
        }
        continue
      }

      set layer [[$sbox getTechLayer] getName]
      set box "[$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]"
      switch -- $layer {
        Metal1 {
          puts "RAILS rail $name $box"
        }
        Metal2 {
          puts "RAILS grid $name wire - $box"
        }
        TopMetal1 {
          # vertical stripes inside the core, not the ring
          if {[$sbox getDY] > [$sbox getDX] && [$sbox xMin] >= [$core xMin]
              && [$sbox xMax] <= [$core xMax]} {
            puts "RAILS stripe $name [$sbox xMin] [$sbox xMax]"
            lappend stripes [list [$sbox xMin] [$sbox xMax] $name]
          }
        }
      }
    }
  }
}

# ----------------------------------------------------------------------
# Cell Metal2 in cell coordinates
# ----------------------------------------------------------------------

set master  [[lindex [$block getInsts] 0] getMaster]
set shapes  {}
set lowest  ""
set highest ""
foreach mterm [$master getMTerms] {
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[$box isVia]} {
        error "pin [$mterm getName] of [$master getName] holds a via, which is not read"
      }
      if {[[$box getTechLayer] getName] == "Metal2"} {
        lappend shapes [list "pin_[$mterm getName]" [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
}
foreach box [$master getObstructions] {
  if {[$box isVia]} {
    error "the obstructions of [$master getName] hold a via, which is not read"
  }
  if {[[$box getTechLayer] getName] == "Metal2"} {
    lappend shapes [list OBS [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
  }
}
if {[llength $shapes] == 0} {
  error "[$master getName] has no Metal2"
}

# the shapes nearest the VSS edge (y = 0) and the VDD edge (the cell's height)
foreach shape $shapes {
  puts "RAILS master $shape"
  lassign $shape owner x0 y0 x1 y1
  if {$lowest == "" || $y0 < [lindex $lowest 2]} {
    set lowest $shape
  }
  if {$highest == "" || $y1 > [lindex $highest 4]} {
    set highest $shape
  }
}

# ----------------------------------------------------------------------
# Placements under the first stripe of each net
# ----------------------------------------------------------------------
# Each cell is placed so that the stripe's centre lies over the middle of
# the shape nearest the rail of the stripe's net.

set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -index 0 $rows]

foreach placement $rails(placements) {
  lassign $placement name orient net row_index
  set inst [$block findInst $name]
  if {$inst == "NULL"} {
    error "no instance $name in the design"
  }
  set stripe ""
  foreach candidate [lsort -integer -index 0 $stripes] {
    if {[lindex $candidate 2] == $net} {
      set stripe $candidate
      break
    }
  }
  if {$stripe == ""} {
    error "no TopMetal1 stripe of $net inside the core"
  }
  set shape [expr {$net == "VSS" ? $lowest : $highest}]
  set centre [expr {([lindex $stripe 0] + [lindex $stripe 1]) / 2}]
  set middle [expr {([lindex $shape 1] + [lindex $shape 3]) / 2}]

  if {$row_index >= [llength $rows]} {
    error "$name needs row $row_index of a core with [llength $rows] rows"
  }
  set row   [lindex $rows $row_index 1]
  set site  [[$row getSite] getWidth]
  set row_x [lindex [$row getOrigin] 0]
  set row_y [lindex [$row getOrigin] 1]
  set x     [expr {$row_x + round(double($centre - $middle - $row_x) / $site) * $site}]
  set right [expr {$row_x + [$row getSiteCount] * $site}]
  if {$x < $row_x || $x + [$master getWidth] > $right} {
    error "$name under the $net stripe does not fit in row $row_index"
  }

  $inst setOrient $orient
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
  set box [$inst getBBox]
  lassign [[$inst getTransform] getOffset] offset_x offset_y
  puts "RAILS placed $name [$inst getOrient] $offset_x $offset_y [$box xMin] [$box yMin]\
        [$box xMax] [$box yMax] [$row getOrient]"
}
puts "RAILS end"
