# Single-slope ramp of a row of four

# Draw with the column's ramp drawing, which that script defines
if {[info procs ramp_draw] == ""} {
    source [file join [file dirname [file normalize [info script]]] ramp.tcl]
}

ramp_draw ramp_row 42 {XMp0a XMsa XMp1a XMp1b XMsb XMp0b} \
    {XMn0a XMk1 XMk2 XMn0b XMn0c XMk3 XMk4 XMn0d}
