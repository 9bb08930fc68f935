# ----------------------------------------------------------------------
# under_stripe.tcl    Fix one adder under a TopMetal1 stripe
# ----------------------------------------------------------------------

# the power grid's Via1 pads sit where a stripe crosses the rails, which is
# where rule T9 keeps the adder's Metal2 clear
set adder_name dp_fa_8

set block [ord::get_db_block]
set adder [$block findInst $adder_name]
if {$adder == "NULL"} {
  error "under_stripe.tcl: no instance $adder_name"
}

# first TopMetal1 stripe inside the core, left to right, which leaves out the ring
set core [$block getCoreArea]
set stripe_x ""
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} { continue }
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia]} { continue }
      if {[[$box getTechLayer] getName] ne "TopMetal1"} { continue }
      if {[$box getDY] <= [$box getDX]} { continue }
      if {[$box xMin] < [$core xMin] || [$box xMax] > [$core xMax]} { continue }
      set centre [expr {([$box xMin] + [$box xMax]) / 2}]
      if {$stripe_x eq "" || $centre < $stripe_x} {
        set stripe_x $centre
        set stripe_net [$net getName]
      }
    }
  }
}
if {$stripe_x eq ""} {
  error "under_stripe.tcl: the power grid has no vertical TopMetal1 stripe"
}

# middle row, with the adder centred on the stripe and on the site grid
set rows [$block getRows]
set row [lindex $rows [expr {[llength $rows] / 2}]]
set site_width [[$row getSite] getWidth]
set width [[$adder getMaster] getWidth]
set origin [lindex [$row getOrigin] 0]
set x [expr {$stripe_x - $width / 2}]
set x [expr {$origin + round(double($x - $origin) / $site_width) * $site_width}]
set y [lindex [$row getOrigin] 1]

$adder setOrient [$row getOrient]
$adder setLocation $x $y
$adder setPlacementStatus FIRM
puts "under_stripe.tcl: $adder_name fixed at ([ord::dbu_to_microns $x], [ord::dbu_to_microns $y])\
 [$row getOrient] under the $stripe_net TopMetal1 stripe at x = [ord::dbu_to_microns $stripe_x] um"
