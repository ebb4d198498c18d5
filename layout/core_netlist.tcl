# Schematic of the core and output stage alone, for LAYOUT_FORM=core:
#   tclsh layout/core_netlist.tcl SIZES OUT

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

lassign $argv sizes_path out
::feltslicer::write_file $out [::feltslicer::netlist::core [::feltslicer::sizes::read $sizes_path]]
puts "wrote $out"
