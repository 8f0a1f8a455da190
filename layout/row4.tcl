# Row of four columns on one ramp

# Read where a drawn block labels a port, in microns
proc row4_label {cell name} {
    load $cell
    snap internal
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x y
    return [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
}

# Read a drawn block's outline, in microns
proc row4_bbox {cell} {
    load $cell
    snap internal
    select top cell
    set corners [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return $corners
}

# Place a block with its origin at a point: mirrored left to right (h),
# upside down (v) or as drawn
proc row4_place {cell name x y {orientation ""}} {
    snap internal
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell {*}$orientation child 0 0 parent [u $x] [u $y]
    identify $name
}

# Draw a column on metal3 with a via2 at each end
proc row4_column {x y1 y2} {
    wire m3 0.3 $x $y1 $x $y2
    via2 $x $y1
    via2 $x $y2
}

# Run a metal2 line from a point to the rails of its net at one side, with
# a row of via2 on the rail
proc row4_to_rail {net side x y width} {
    global row4
    set rail_x $row4(${net}_$side)
    if {$side == "left"} {
        rect m2 $rail_x [expr {$y - $width / 2.0}] $x [expr {$y + $width / 2.0}]
    } else {
        rect m2 $x [expr {$y - $width / 2.0}] [expr {$rail_x + $row4(rail)}] [expr {$y + $width / 2.0}]
    }
    for {set k 0} {$k < 3} {incr k} {
        via2 [expr {$rail_x + 0.5 + $k * 1.0}] $y
    }
}

# Measure the blocks
set core_width $core(width)
lassign [row4_bbox core] - - - core_top
lassign [row4_bbox ramp_row] - - ramp_width ramp_height
lassign [row4_bbox drivers_row] drivers_left - drivers_right -
set comparator_width $comparator(width)
set comparator_height $comparator(top)

# Read the blocks' ports before the row is opened
foreach input {0 1 2 3} {
    foreach memory {a w} {
        set core_pin(${memory}_in$input) [row4_label core ${memory}_in$input]
    }
}
foreach net {vbn iref iramp vref} {
    set bias_pin($net) [row4_label bias $net]
}
foreach net {ramp vref iramp reset reset_b down} {
    set ramp_pin($net) [row4_label ramp_row $net]
}
set driver_nets {
    wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn write_a write_a_b write_b write_b_b
    read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down
}
foreach net $driver_nets {
    set driver_pin($net) [row4_label drivers_row $net]
}

# Plan the row across: a side strip at each end for the rails and the control
# lines, the cores with a wider middle gap for the bias lines, each
# comparator centred under its core, and the bias and the ramp either side
# of the middle
set row4(side) 20.0
set row4(gap) 4.0
set row4(middle_gap) 16.0
set row4(rail) 3.0
set core_x(0) $row4(side)
set core_x(1) [expr {$core_x(0) + $core_width + $row4(gap)}]
set core_x(2) [expr {$core_x(1) + $core_width + $row4(middle_gap)}]
set core_x(3) [expr {$core_x(2) + $core_width + $row4(gap)}]
set row4(width) [expr {$core_x(3) + $core_width + $row4(side)}]
set centre [expr {$row4(width) / 2.0}]
foreach k {0 1 2 3} {
    set comparator_x($k) [expr {$core_x($k) + ($core_width - $comparator_width) / 2.0}]
}
set bias_x [expr {$core_x(1) + $core_width - $bias(width)}]
set ramp_x $core_x(2)
set drivers_x [expr {$centre - ($drivers_left + $drivers_right) / 2.0}]

# Put the rails at both ends, vss outside
set row4(vss_left) 0.0
set row4(vdd_left) 4.0
set row4(vdd_right) [expr {$row4(width) - 4.0 - $row4(rail)}]
set row4(vss_right) [expr {$row4(width) - $row4(rail)}]

# Plan the row up: the drivers upside down on the bottom edge, their supply
# tracks, the control channel, a vss shield, the bias pins' channel, the
# bias and the ramp, the comparators and the cores
set row4(drivers_y) 5.5
set row4(vss_track) 8.0
set row4(vdd_track) 9.5
set row4(track0) 11.0
set row4(pitch) 0.8
set row4(shield_y) 21.6
set row4(band_y) 26.0
set comparator_y [expr {$row4(band_y) + $bias(height) + 3.0}]
set core_y [expr {$comparator_y + $comparator_height + 1.7}]
set row4(height) [expr {$core_y + $core_top + 1.6}]
set jog_y [expr {($row4(band_y) + $ramp_height + $comparator_y) / 2.0}]

# Stack the control channel from the bottom. The core lines climb at both
# ends, the top line nearest the rails, so that no track or stub crosses
# another climb.
set core_controls {
    write_b_b write_b write_a_b write_a read_b_b read_b read_a_b read_a
    precharge_b precharge
}
set ramp_controls {reset_b reset down}
set k 0
foreach net [concat $core_controls $ramp_controls] {
    set track($net) [expr {$row4(track0) + $k * $row4(pitch)}]
    incr k
}

# Stack the bias pins' channel in the order of the pins from the left
array set sub_track {vbn 22.6 iref 23.4 iramp 24.2 vref 25.0}

# Set the middle columns: the bias lines, vbn and iref, then vref and ramp
# each between vss columns, and iramp next to the ramp
array set middle {
    vcm_w -6.7 vcm_a -5.9 vbc -5.1 vbp -4.3 iref -3.3 vbn -2.5
    vss_a -1.5 vref -0.5 vss_b 0.5 ramp 1.5 vss_c 2.5 iramp 3.5
}
foreach net [array names middle] {
    set middle($net) [expr {$centre + $middle($net)}]
}

puts "layout: drawing row4"
edit row4

# Place the blocks, the left two comparators mirrored, so that the row is
# symmetric about its middle and their outputs leave clear of the bias
foreach k {0 1 2 3} {
    row4_place core Xcore$k $core_x($k) $core_y
    if {$k < 2} {
        row4_place comparator Xcmp$k [expr {$comparator_x($k) + $comparator_width}] $comparator_y h
    } else {
        row4_place comparator Xcmp$k $comparator_x($k) $comparator_y
    }
}
row4_place bias Xbias $bias_x $row4(band_y)
row4_place ramp_row Xramp $ramp_x $row4(band_y)
row4_place drivers_row Xdrv $drivers_x $row4(drivers_y) v

# Draw the rails up both ends
foreach net {vss vdd} {
    foreach side {left right} {
        set x $row4(${net}_$side)
        rect m3 $x 0 [expr {$x + $row4(rail)}] $row4(height)
    }
}

# Bridge the core lines across the gaps, never outp or outn
foreach k {0 1 2} {
    set from [expr {$core_x($k) + $core_width}]
    set to $core_x([expr {$k + 1}])
    foreach {net height width} $core(lines) {
        wire m2 $width $from [expr {$core_y + $line($net)}] $to [expr {$core_y + $line($net)}]
    }
}

# Take the core supplies to the rails
set right_end [expr {$core_x(3) + $core_width}]
foreach net {vdd vss} {
    set y [expr {$core_y + $line($net)}]
    row4_to_rail $net left $core_x(0) $y 0.6
    row4_to_rail $net right $right_end $y 0.6
}

# Bridge the comparators' shared lines, and lay a vss line under vref
# across each gap
set lines_low [list $comparator(vbn_y) vbn $comparator(vbn_cascode_y) vbn_cascode]
set lines_high [list $comparator(vref_y) vref $comparator(ramp_y) ramp]
set guard_y [expr {$comparator_y + $comparator(vref_y) - 0.8}]
set vss_y [expr {$comparator_y + $comparator(vss_y)}]
set vdd_y [expr {$comparator_y + $comparator(vdd_y)}]
foreach k {0 1 2} {
    set from [expr {$comparator_x($k) + $comparator_width}]
    set to $comparator_x([expr {$k + 1}])
    foreach layer {m1 m2} {
        rect $layer $from $comparator_y $to [expr {$comparator_y + 0.8}]
        rect $layer $from [expr {$vdd_y - 0.5}] $to [expr {$comparator_y + $comparator_height}]
    }
    foreach {height net} [concat $lines_low $lines_high] {
        wire m2 0.3 $from [expr {$comparator_y + $height}] $to [expr {$comparator_y + $height}]
    }
    wire m2 0.3 [expr {$from + 0.5}] $guard_y [expr {$to - 0.5}] $guard_y

    # Strap the outer gaps' shield down to vss. The middle gap's shield
    # meets the vss columns beside ramp and vref.
    if {$k != 1} {
        set x [expr {($from + $to) / 2.0}]
        row4_column $x $vss_y $guard_y
    }
}

# Take the comparator supplies to the rails
set left_end $comparator_x(0)
set right_end [expr {$comparator_x(3) + $comparator_width}]
foreach net {vss vdd} y [list [expr {$comparator_y + 0.4}] $vdd_y] width {0.8 1.0} {
    row4_to_rail $net left $left_end $y $width
    row4_to_rail $net right $right_end $y $width
}

# Join each comparator's inputs to its own core's summing lines
foreach k {0 1 2 3} {
    foreach net {outp outn} {
        set local [comparator_x $trunk($net)]
        if {$k < 2} {
            set x [expr {$comparator_x($k) + $comparator_width - $local}]
        } else {
            set x [expr {$comparator_x($k) + $local}]
        }
        set top [expr {$core_y + $core(${net}_y)}]
        wire m3 0.3 $x [expr {$comparator_y + $comparator_height - 0.3}] $x $top
        via2 $x $top
    }
}

# Take the comparator outputs down to the bottom edge. Column 2's output
# would cross the ramp, so it runs over the ramp's vdd rail and down past
# its end.
set out_local [comparator_x $trunk(out)]
set ramp_end [expr {$ramp_x + $ramp_width}]
foreach k {0 1 2 3} {
    if {$k < 2} {
        set x [expr {$comparator_x($k) + $comparator_width - $out_local}]
    } else {
        set x [expr {$comparator_x($k) + $out_local}]
    }
    set top [expr {$comparator_y + 0.3}]
    if {$k == 2} {
        set down_x [expr {$ramp_end + 15.0}]
        wire m3 0.3 $x [expr {$jog_y - 0.15}] $x $top
        wire m3 0.3 [expr {$x - 0.15}] $jog_y [expr {$down_x + 0.15}] $jog_y
        set x $down_x
        set top $jog_y
    }
    wire m3 0.3 $x 0 $x $top
    pin cmp_$k m3 $x 0.15
}

# Supply the drivers from two tracks over them, vss from the left end and
# vdd from the right. Their outline reaches 0.19 um of well past the rails'
# ends.
set drivers_vss $row4(drivers_y)
set drivers_vdd [expr {$row4(drivers_y) - 2.72}]
set drivers_end [expr {$drivers_x + $drivers_right - 0.19}]
foreach net {vss vdd} y [list $row4(vss_track) $row4(vdd_track)] {
    row4_to_rail $net left $centre $y 1.0
    row4_to_rail $net right $centre $y 1.0
}
set strap [expr {$drivers_x - 1.5}]
rect m1 [expr {$strap - 0.5}] [expr {$drivers_vss - 0.24}] [expr {$drivers_x + 0.5}] [expr {$drivers_vss + 0.24}]
wire m1 1.0 $strap [expr {$drivers_vss - 0.24}] $strap [expr {$row4(vss_track) + 0.5}]
via1 $strap [expr {$row4(vss_track) - 0.2}]
via1 $strap [expr {$row4(vss_track) + 0.2}]
set strap [expr {$drivers_end + 1.5}]
rect m1 [expr {$drivers_end - 0.5}] [expr {$drivers_vdd - 0.24}] [expr {$strap + 0.5}] [expr {$drivers_vdd + 0.24}]
wire m1 1.0 $strap [expr {$drivers_vdd - 0.24}] $strap [expr {$row4(vdd_track) + 0.5}]
via1 $strap [expr {$row4(vdd_track) - 0.2}]
via1 $strap [expr {$row4(vdd_track) + 0.2}]

# Bring the driver inputs to the bottom edge
foreach net {wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn} {
    lassign $driver_pin($net) local -
    set x [expr {$drivers_x + $local}]
    wire m2 0.3 $x 0 $x [expr {$row4(drivers_y) - 3.9}]
    pin $net m2 $x 0.15
}

# Take each driver output up to its track
foreach net [concat $core_controls $ramp_controls] {
    lassign $driver_pin($net) local -
    set x [expr {$drivers_x + $local}]
    row4_column $x [expr {$row4(drivers_y) + 1.25}] $track($net)
}

# Run the core lines along the channel to both ends, up the side strips
# and into the end cores
set k 0
foreach net $core_controls {
    set left [expr {$row4(vdd_left) + $row4(rail) + 1.5 + $k * 0.9}]
    set right [expr {$row4(width) - $left}]
    set y [expr {$core_y + $line($net)}]
    wire m2 0.3 [expr {$left - 0.15}] $track($net) [expr {$right + 0.15}] $track($net)
    foreach x [list $left $right] {
        row4_column $x $track($net) $y
    }
    wire m2 0.3 $left $y $core_x(0) $y
    wire m2 0.3 [expr {$core_x(3) + $core_width}] $y $right $y
    incr k
}

# Run the ramp controls to the ramp's far end and up to its pins, the
# lowest pin nearest
set k 0
foreach net {down reset reset_b} {
    lassign $ramp_pin($net) - local_y
    set x [expr {$ramp_end + 1.0 + $k}]
    set y [expr {$row4(band_y) + $local_y}]
    wire m2 0.3 $centre $track($net) [expr {$x + 0.15}] $track($net)
    row4_column $x $track($net) $y
    wire m2 0.3 [expr {$ramp_end - 0.5}] $y $x $y
    incr k
}

# Draw the vss shield over the control channel
row4_to_rail vss left $centre $row4(shield_y) 0.6
row4_to_rail vss right $centre $row4(shield_y) 0.6

# Supply the ramp from the right-hand rails
row4_to_rail vss right [expr {$ramp_end - 1.0}] [expr {$row4(band_y) + 0.5}] 1.0
row4_to_rail vdd right [expr {$ramp_end - 1.0}] [expr {$row4(band_y) + $ramp_height - 0.5}] 1.0

# Supply the bias: vdd from the left-hand rail along its bottom, vss
# straight up into the comparator's rail over it
row4_to_rail vdd left [expr {$bias_x + 1.0}] [expr {$row4(band_y) + 0.5}] 1.0
set bias_top [expr {$row4(band_y) + $bias(height)}]
foreach x {5.0 15.0 25.0 35.0} {
    wire m2 1.0 [expr {$bias_x + $x}] [expr {$bias_top - 0.5}] [expr {$bias_x + $x}] [expr {$comparator_y + 0.4}]
}

# Take the bias pins down into their channel and along to the middle
foreach net {vbn iref iramp} {
    set x [expr {$bias_x + [lindex $bias_pin($net) 0]}]
    wire m2 0.3 $x $sub_track($net) $x [expr {$row4(band_y) + 0.3}]
    wire m2 0.3 [expr {$x - 0.15}] $sub_track($net) $middle($net) $sub_track($net)
    via2 $middle($net) $sub_track($net)
}
set x [expr {$bias_x + [lindex $bias_pin(vref) 0]}]
wire m3 0.4 $x $sub_track(vref) $x [expr {$row4(band_y) + 0.3}]
via2 $x $sub_track(vref)
wire m2 0.3 $x $sub_track(vref) $middle(vref) $sub_track(vref)
via2 $middle(vref) $sub_track(vref)

# Take vbn and iref up to the comparators' lines
wire m3 0.3 $middle(vbn) $sub_track(vbn) $middle(vbn) [expr {$comparator_y + $comparator(vbn_y)}]
via2 $middle(vbn) [expr {$comparator_y + $comparator(vbn_y)}]
wire m3 0.3 $middle(iref) $sub_track(iref) $middle(iref) [expr {$comparator_y + $comparator(vbn_cascode_y)}]
via2 $middle(iref) [expr {$comparator_y + $comparator(vbn_cascode_y)}]

# Take the bias lines from the bias's edge up into the middle core gap
foreach net {vbp vbc vcm_a vcm_w} {
    set y [expr {$row4(band_y) + $bias_line($net)}]
    wire m2 0.3 [expr {$bias_x + $bias(width) - 0.3}] $y $middle($net) $y
    row4_column $middle($net) $y [expr {$core_y + $line($net)}]
}

# Run the vss columns from the shield to the comparators' ramp line, tied
# to the ramp's own vss lines, the comparators' vss and the gap's shield
foreach column {vss_a vss_b vss_c} {
    set x $middle($column)
    wire m3 0.3 $x $row4(shield_y) $x [expr {$comparator_y + $comparator(ramp_y) + 0.3}]
    foreach y [list $row4(shield_y) $vss_y $guard_y] {
        via2 $x $y
    }
}
foreach net {vss_low vss_mid vss_high} {
    set y [expr {$row4(band_y) + $ramp_track($net)}]
    wire m2 0.3 [expr {$middle(vss_a) - 0.15}] $y [expr {$ramp_x + 0.3}] $y
    foreach column {vss_a vss_b vss_c} {
        via2 $middle($column) $y
    }
}

# Take vref, ramp and iramp from the ramp's left edge into their columns,
# and vref and ramp up to the comparators' lines
foreach net {vref ramp iramp} {
    set y [expr {$row4(band_y) + [lindex $ramp_pin($net) 1]}]
    wire m2 0.3 [expr {$middle($net) - 0.15}] $y [expr {$ramp_x + 0.3}] $y
    via2 $middle($net) $y
    set ramp_y($net) $y
}
wire m3 0.3 $middle(iramp) $sub_track(iramp) $middle(iramp) $ramp_y(iramp)
wire m3 0.3 $middle(vref) $sub_track(vref) $middle(vref) [expr {$comparator_y + $comparator(vref_y)}]
via2 $middle(vref) [expr {$comparator_y + $comparator(vref_y)}]
row4_column $middle(ramp) $ramp_y(ramp) [expr {$comparator_y + $comparator(ramp_y)}]

# Take iref to the right-hand edge along the comparators' cascode line,
# and the common modes along the last core's lines
set y [expr {$comparator_y + $comparator(vbn_cascode_y)}]
wire m2 0.3 [expr {$comparator_x(3) + $comparator_width}] $y $row4(width) $y
pin iref m2 [expr {$row4(width) - 0.2}] $y
foreach net {vcm_a vcm_w} {
    set y [expr {$core_y + $line($net)}]
    wire m2 0.3 [expr {$core_x(3) + $core_width}] $y $row4(width) $y
    pin $net m2 [expr {$row4(width) - 0.2}] $y
}

# Bring the operand inputs to the top edge on metal2
set top $row4(height)
set via_y [expr {$core_y + $core_top + 0.9}]
foreach k {0 1 2 3} {
    foreach input {0 1 2 3} {
        foreach memory {a w} {
            lassign $core_pin(${memory}_in$input) local_x local_y
            set x [expr {$core_x($k) + $local_x}]
            wire m1 0.2 $x [expr {$core_y + $local_y}] $x [expr {$via_y + 0.1}]
            via1 $x $via_y
            wire m2 0.3 $x $via_y $x $top
            pin ${memory}_in${input}_$k m2 $x [expr {$top - 0.15}]
        }
    }
}

# Label the rails over their whole length, so that the abstract's pins
# cover them and not only the piece under a point label
foreach net {vdd vss} {
    foreach side {left right} {
        set x $row4(${net}_$side)
        box values [u $x] 0 [u [expr {$x + $row4(rail)}]] [u $top]
        label $net c m3
        port make
    }
}

save row4
puts "layout: row4 is [format %.2f $row4(width)] x [format %.2f $row4(height)] um"

# Write the abstract beside the layout
lef write row4 -hide
puts "layout: wrote row4.lef"
