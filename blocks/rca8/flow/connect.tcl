# ---------------------------------------------------------------------------------------------
# connect.tcl: supply and bias nets of every instance
# ---------------------------------------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$}
add_global_connection -net VBP -pin_pattern {^VBP$}
global_connect

# The bias nets are wired by abutment and by the stacked BIAS straps, never by the router.
foreach name {VBN VBP} {
  set net [[ord::get_db_block] findNet $name]
  if { $net == "NULL" } {
    error "no net $name after global_connect"
  }
  $net setSpecial
}
