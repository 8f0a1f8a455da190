# Line drivers

# Kit cells by size, with their width and the li1 points where the input
# and the output are contacted
array set drivers_kit {
    buf_1 {1.38 0.275 1.17 1.16 2.0}
    inv_1 {1.38 0.485 1.195 0.885 1.95}
    buf_4 {2.76 0.28 1.195 1.78 1.175}
    inv_4 {2.30 1.2 1.2 0.73 2.05}
    tap {0.46}
}

# Inputs leave at the top and outputs at the bottom, on metal2
set drivers(top) 4.2
set drivers(join_y) 3.6
set drivers(bottom) -1.5

# Place one kit cell with its origin at a point
proc drivers_cell {kind name x} {
    snap internal
    box values [u $x] 0 [u $x] 0
    getcell [kit_cell sky130_fd_sc_hd__$kind] child 0 0 parent [u $x] 0
    identify $name
}

# Draw a driver set. Each entry is an instance, its kit cell, input and
# output, and a pair shares its input. Taps go in after every
# tap_every pairs, and at both ends.
proc draw_drivers {cell size} {
    global drivers drivers_kit
    if {$size == 1} {set small 1} else {set small 4}
    set entries [list \
        Xwa buf_$small wr_a write_a Xwab inv_$small wr_a write_a_b \
        Xwb buf_$small wr_b write_b Xwbb inv_$small wr_b write_b_b \
        Xra buf_$small rd_a read_a Xrab inv_$small rd_a read_a_b \
        Xrb buf_$small rd_b read_b Xrbb inv_$small rd_b read_b_b \
        Xpc buf_$small pre precharge Xpcb inv_$small pre precharge_b \
        Xrr buf_1 ramp_rst reset Xrrb inv_1 ramp_rst reset_b \
        Xdn buf_1 ramp_dn down]
    if {$size == 1} {set tap_every 6} else {set tap_every 4}

    edit $cell
    set x 0.0
    set count 0
    set tap_count 0
    array unset input_x
    drivers_cell tapvpwrvgnd_1 Xtap$tap_count $x
    set x [expr {$x + [lindex $drivers_kit(tap) 0]}]
    incr tap_count
    foreach {name kind input output} $entries {
        lassign $drivers_kit($kind) width in_x in_y out_x out_y
        drivers_cell $kind $name $x

        # Contact the input and run it up
        set xi [expr {$x + $in_x}]
        mcon $xi $in_y
        via1 $xi $in_y
        wire m2 0.2 $xi $in_y $xi $drivers(join_y)
        lappend input_x($input) $xi

        # Contact the output and run it down to its pin
        set xo [expr {$x + $out_x}]
        mcon $xo $out_y
        via1 $xo $out_y
        wire m2 0.2 $xo $out_y $xo $drivers(bottom)
        pin $output m2 $xo [expr {$drivers(bottom) + 0.15}]

        set x [expr {$x + $width}]
        incr count
        if {$count % (2 * $tap_every) == 0} {
            drivers_cell tapvpwrvgnd_1 Xtap$tap_count $x
            set x [expr {$x + [lindex $drivers_kit(tap) 0]}]
            incr tap_count
        }
    }
    drivers_cell tapvpwrvgnd_1 Xtap$tap_count $x
    set x [expr {$x + [lindex $drivers_kit(tap) 0]}]

    # Join each pair's inputs and take them to the top edge
    foreach input [array names input_x] {
        set xs $input_x($input)
        set first [lindex $xs 0]
        set last [lindex $xs end]
        wire m2 0.3 [expr {$first - 0.1}] $drivers(join_y) [expr {$last + 0.1}] $drivers(join_y)
        wire m2 0.2 $first $drivers(join_y) $first $drivers(top)
        pin $input m2 $first [expr {$drivers(top) - 0.15}]
    }

    # Draw the rails over the cells' own and label them
    rect m1 0 2.48 $x 2.96
    rect m1 0 -0.24 $x 0.24
    pin vdd m1 [expr {$x / 2.0}] 2.72
    pin vss m1 [expr {$x / 2.0}] 0.0
    set drivers(width,$cell) $x
    save $cell
}

puts "layout: drawing drivers"
draw_drivers drivers 1
