# ----------------------------------------------------------------------
# block_supply.tcl    Supply nets of dont_touch instances after global_connect
# ----------------------------------------------------------------------

read_db $::env(GLEAN_BLOCK_ODB)

# the block's hook, or dont_touch alone as the flow would meet it
if {$::env(GLEAN_ORDER) eq "hook"} {
  source $::env(GLEAN_HOOK)
} else {
  set_dont_touch [get_cells dp_*]
}

# the platform's pdn.tcl connects the supplies after floorplan
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach inst [[ord::get_db_block] getInsts] {
  if {![string match dp_* [$inst getName]]} { continue }
  foreach pin {VDD VSS} {
    set net [[$inst findITerm $pin] getNet]
    puts "supply [$inst getName] $pin [expr {$net eq "NULL" ? "none" : [$net getName]}]"
  }
}
