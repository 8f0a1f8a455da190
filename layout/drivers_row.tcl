# Line drivers of a row

if {[info procs draw_drivers] == ""} {
    source [file join [file dirname [file normalize [info script]]] drivers.tcl]
}
puts "layout: drawing drivers_row"
draw_drivers drivers_row 4
