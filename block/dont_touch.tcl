# ----------------------------------------------------------------------
# dont_touch.tcl    Keep the datapath's instances before floorplan
# ----------------------------------------------------------------------

set datapath [get_cells dp_*]
if {[llength $datapath] == 0} {
  error "dont_touch.tcl: the netlist has no instance named dp_*"
}

# global_connect skips an instance marked dont_touch (ODB-0383), and the
# platform's pdn.tcl connects the supplies only after this, so the supply
# pins are joined first with the platform's own patterns
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# eliminate_dead_logic and the resizer would otherwise remove or resize them
set_dont_touch $datapath
puts "dont_touch.tcl: [llength $datapath] datapath instances marked dont_touch"
