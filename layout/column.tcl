# Compute-in-memory column

# Floor plan: the core on top, the comparator and the bias under it, the ramp
# and the drivers at the bottom. Ramp and vref rise at the left, the control
# and bias lines at the right.
set column(left) 5.0
set column(ramp_y) 0.0
set column(row_y) 38.8
set column(bias_x) 85.6
set column(drivers_x) 174.8
set column(drivers_y) 4.2
set column(rail) 2.4
set column(pitch) 0.7

# Lines up the left side, under the vss rail
array set column_bundle {vss_a 0.75 vref 1.45 vss_b 2.15 ramp 2.85 vss_c 3.55 iramp 4.25}
set column(left_rail) 4.6

# Band over the ramp
array set column_band {cmp 34.6 vss_low 35.2 vref 35.8 vss_high 36.4 iramp 37.0 vbn 37.6 iref 38.2}

# Gap between the comparator and the bias
array set column_gap {iref 81.35 vbn 82.05 shield_a 82.75 vref 83.45 shield_b 84.1}

# Find a port label of a drawn block, in microns of the block
proc column_label {cell net} {
    load $cell
    snap internal
    box values 0 0 0 0
    findlabel $net
    lassign [box values] x y
    return [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
}

# Find the bounding box of a drawn block, in microns of the block
proc column_bbox {cell} {
    load $cell
    snap internal
    select top cell
    set corners {}
    foreach value [select bbox] {
        lappend corners [expr {$value / 200.0}]
    }
    select clear
    return $corners
}

# Draw a via2 with the smallest metal3 pad, for lines on a 0.7 um pitch
proc column_via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a metal3 riser between two metal2 points
proc column_riser {x y1 y2} {
    column_via2 $x $y1
    column_via2 $x $y2
    wire m3 0.3 $x $y1 $x $y2
}

# Tie a metal2 point to the metal4 rail above it
proc column_strap {x y} {
    via2 $x $y
    via3 $x $y
}

# Label a rail over its whole length, so that the abstract's pin covers it
proc column_rail_pin {net x1 x2 height} {
    snap internal
    box values [u $x1] 0 [u $x2] [u $height]
    label $net c m4
    port make
}

# Read the blocks' outlines and ports before the macro is opened
lassign [column_bbox core] - core_bottom - core_top
lassign [column_bbox ramp] - - ramp_width ramp_height
foreach net {ramp vref iramp reset reset_b down} {
    set ramp_pin($net) [column_label ramp $net]
}
foreach net {vbn iref iramp vref vbp vbc vcm_a vcm_w} {
    set bias_pin($net) [column_label bias $net]
}
foreach net {out outp outn} {
    set comparator_pin($net) [column_label comparator $net]
}
set driver_nets {write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b
    precharge precharge_b reset reset_b down wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn}
foreach net $driver_nets {
    set driver_pin($net) [column_label drivers $net]
}
foreach k {0 1 2 3} {
    foreach memory {a w} {
        set core_pin(${memory}_in$k) [column_label core ${memory}_in$k]
    }
}

puts "layout: drawing column"
edit column
set left $column(left)
set row $column(row_y)
set width [expr {$column(bias_x) + $bias(width) + 0.5 + 14 * $column(pitch) + 0.5 + $column(rail)}]
set core_x $left
set core_y [expr {$row + $comparator(top) + 0.6 - $core_bottom}]
set height [expr {$core_y + $core_top}]
set core_right [expr {$core_x + $core(width)}]
set bias_x $column(bias_x)
set bias_right [expr {$bias_x + $bias(width)}]
set ramp_right [expr {$left + $ramp_width}]
set rail_x [expr {$width - $column(rail)}]
set stack_x [expr {$width - 1.65}]

# Place the blocks, the drivers turned to face their inputs down
place core Xcore $core_x $core_y 0
place comparator Xcmp $left $row 0
place bias Xbias $bias_x $row 0
place ramp Xramp $left $column(ramp_y) 0
set drivers_anchor [expr {$column(drivers_x) + $drivers(width,drivers)}]
snap internal
box values [u $drivers_anchor] [u $column(drivers_y)] [u $drivers_anchor] [u $column(drivers_y)]
getcell drivers 180 child 0 0 parent [u $drivers_anchor] [u $column(drivers_y)]
identify Xdrv

# Find the drivers' ports in the macro
foreach net $driver_nets {
    lassign $driver_pin($net) x y
    set driver_x($net) [expr {$drivers_anchor - $x}]
}
set driver_top [expr {$column(drivers_y) - $drivers(bottom)}]

# Find the core's lines in the macro
foreach {net offset line_width} $core(lines) {
    set core_line($net) [expr {$core_y + $core(lines_y) + $offset}]
}

# Draw the rails: vss over the ramp's lines at the left, vdd at the right
rect m4 0 0 $column(left_rail) $height
rect m4 $rail_x 0 $width $height

# Run ramp and vref up the left between vss lines
set ramp_vss_top [expr {$row + $comparator(ramp_y)}]
foreach net {vss_a vss_b vss_c} {
    set x $column_bundle($net)
    wire m3 0.3 $x 0.5 $x $ramp_vss_top
    foreach y {0.5 20.0 60.0 90.0} {
        via3 $x $y
    }
}
foreach net {vref ramp} {
    set x $column_bundle($net)
    set low [expr {$column(ramp_y) + [lindex $ramp_pin($net) 1]}]
    set high [expr {$row + $comparator(${net}_y)}]
    column_riser $x $low $high
    wire m2 0.3 $x $low $left $low
    wire m2 0.3 $x $high $left $high
}

# Tie the ramp's and the comparator's vss to the bundle
foreach {track net} {vss_low vss_a vss_mid vss_b vss_high vss_c} {
    set y [expr {$column(ramp_y) + $ramp_track($track)}]
    set x $column_bundle($net)
    column_via2 $x $y
    wire m2 0.3 $x $y $left $y
}
foreach y [list [expr {$column(ramp_y) + 0.5}] [expr {$row + $comparator(vss_y)}]] {
    rect m2 0.4 [expr {$y - 0.4}] $left [expr {$y + 0.4}]
    foreach net {vss_a vss_b vss_c} {
        column_via2 $column_bundle($net) $y
    }
}

# Take the core's vss line to the left rail
set y $core_line(vss)
rect m2 0.8 [expr {$y - 0.3}] $core_x [expr {$y + 0.3}]
foreach x {1.4 3.0} {
    column_strap $x $y
}

# Take the bias's vss up to the core's vss line
set x [expr {$bias_x + 50.0}]
wire m3 0.4 $x [expr {$row + $bias(height) - 0.2}] $x $core_line(vss)
via2 $x $core_line(vss)

# Bring iramp down, along the band and into the ramp's left edge
lassign $bias_pin(iramp) bx
set x [expr {$bias_x + $bx}]
column_riser $x [expr {$row + 0.3}] $column_band(iramp)
wire m2 0.3 $column_bundle(iramp) $column_band(iramp) $x $column_band(iramp)
set y [expr {$column(ramp_y) + [lindex $ramp_pin(iramp) 1]}]
column_riser $column_bundle(iramp) $y $column_band(iramp)
wire m2 0.3 $column_bundle(iramp) $y $left $y

# Bring vbn and iref down, along the band and up into the comparator
foreach net {vbn iref} target {vbn vbn_cascode} {
    lassign $bias_pin($net) bx
    set x [expr {$bias_x + $bx}]
    column_riser $x [expr {$row + 0.3}] $column_band($net)
    if {$net == "iref"} {set x $width}
    wire m2 0.3 $column_gap($net) $column_band($net) $x $column_band($net)
    set y [expr {$row + $comparator(${target}_y)}]
    column_riser $column_gap($net) $column_band($net) $y
    wire m2 0.3 [expr {$left + $comparator(width)}] $y $column_gap($net) $y
}

# Bring vref down, along the band and up into the comparator's vref line,
# which carries it on to the bundle at the left
lassign $bias_pin(vref) bx
set vref_x [expr {$bias_x + $bx}]
wire m3 0.4 $vref_x [expr {$row + 0.2}] $vref_x $column_band(vref)
column_via2 $vref_x $column_band(vref)
wire m2 0.3 $column_gap(vref) $column_band(vref) $vref_x $column_band(vref)
set y [expr {$row + $comparator(vref_y)}]
column_riser $column_gap(vref) $column_band(vref) $y
wire m2 0.3 [expr {$left + $comparator(width)}] $y $column_gap(vref) $y

# Shield vref with vss in the band and up the gap. Metal3 must keep 1.34 um
# from the bias's capacitors, which reach the bias's left edge.
set shield_end [expr {$vref_x + 0.8}]
wire m2 0.3 $column_bundle(vss_c) $column_band(vss_low) $shield_end $column_band(vss_low)
column_via2 $column_bundle(vss_c) $column_band(vss_low)
wire m2 0.3 $column_gap(shield_b) $column_band(vss_high) $shield_end $column_band(vss_high)
set shield_top [expr {$row + $comparator(ramp_y)}]
foreach net {shield_a shield_b} {
    set x $column_gap($net)
    column_via2 $x $column_band(vss_low)
    wire m3 0.3 $x $column_band(vss_low) $x $shield_top
}
column_via2 $column_gap(shield_b) $column_band(vss_high)
rect m3 [expr {$column_gap(shield_a) - 0.15}] [expr {$shield_top - 0.15}] \
    [expr {$column_gap(shield_b) + 0.15}] [expr {$shield_top + 0.15}]

# Take outn and outp up into the core
foreach net {outn outp} {
    lassign $comparator_pin($net) cx
    set x [expr {$left + $cx}]
    set y [expr {$core_y + $core(${net}_y)}]
    wire m3 0.5 $x [expr {$row + $comparator(top) - 0.2}] $x [expr {$y + 0.25}]
    via2 $x $y
}

# Take out down, along the band and down the right side
lassign $comparator_pin(out) cx
set x [expr {$left + $cx}]
set cmp_x [expr {$rail_x - 0.5}]
wire m3 0.5 $x [expr {$row + 0.2}] $x $column_band(cmp)
via2 $x $column_band(cmp)
wire m2 0.3 $x $column_band(cmp) $cmp_x $column_band(cmp)
column_via2 $cmp_x $column_band(cmp)
wire m3 0.3 $cmp_x 0 $cmp_x $column_band(cmp)

# Run the bias lines up into the core's lines
set x [expr {$bias_right + 0.5}]
foreach net {vbp vbc vcm_a vcm_w} {
    set y [expr {$row + [lindex $bias_pin($net) 1]}]
    wire m2 0.3 $bias_right $y $x $y
    column_riser $x $y $core_line($net)
    if {$x > $core_right} {
        wire m2 0.3 $core_right $core_line($net) $x $core_line($net)
    }
    set bias_line_x($net) $x
    set x [expr {$x + $column(pitch)}]
}
set control_x $x

# Take vcm_a and vcm_w out to the right edge
foreach net {vcm_a vcm_w} y [list [expr {$row + 19.2}] [expr {$row + 19.8}]] {
    column_via2 $bias_line_x($net) $y
    wire m2 0.3 $bias_line_x($net) $y $width $y
    set side_y($net) $y
}

# Run the control lines up the right side into the core's lines. The output
# furthest right steps across lowest, so that no riser meets a line that
# steps over it.
set outputs {}
foreach net {write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b} {
    lappend outputs [list $net $driver_x($net)]
}
set outputs [lsort -real -index 1 $outputs]
set count [llength $outputs]
set step_y [expr {$driver_top + 0.7}]
foreach output $outputs {
    lassign $output net xo
    set index [lsearch -exact $outputs $output]
    set y [expr {$step_y + 0.6 * ($count - 1 - $index)}]
    set x [expr {$control_x + $column(pitch) * $index}]
    column_riser $xo [expr {$driver_top - 0.15}] $y
    wire m2 0.3 $xo $y $x $y
    column_riser $x $y $core_line($net)
    if {$x > $core_right} {
        wire m2 0.3 $core_right $core_line($net) $x $core_line($net)
    }
}

# Run the ramp's controls up to its right edge
foreach net {reset reset_b down} {
    set y [expr {$column(ramp_y) + [lindex $ramp_pin($net) 1]}]
    set x $driver_x($net)
    column_riser $x [expr {$driver_top - 0.15}] $y
    wire m2 0.3 $ramp_right $y $x $y
}

# Strap every block's vdd to the right rail
set y $core_line(vdd)
rect m2 $core_right [expr {$y - 0.3}] $width [expr {$y + 0.3}]
set comparator_vdd [expr {$row + $comparator(vdd_y)}]
rect m2 [expr {$left + $comparator(width)}] [expr {$comparator_vdd - 0.5}] $width [expr {$comparator_vdd + 0.5}]
set bias_vdd [expr {$row + 0.5}]
foreach x [list [expr {$bias_right - 0.4}] [expr {$bias_right - 1.4}]] {
    via1 $x $bias_vdd
}
rect m2 [expr {$bias_right - 1.7}] [expr {$bias_vdd - 0.3}] $width [expr {$bias_vdd + 0.3}]
set ramp_vdd [expr {$column(ramp_y) + $ramp_height - 0.5}]
rect m2 $ramp_right [expr {$ramp_vdd - 0.5}] $width [expr {$ramp_vdd + 0.5}]
foreach y [list $core_line(vdd) $comparator_vdd $bias_vdd $ramp_vdd] {
    foreach x [list $stack_x [expr {$stack_x + 0.9}]] {
        column_strap $x $y
    }
}
set drivers_vdd [expr {$column(drivers_y) - 2.72}]
rect m1 [expr {$drivers_anchor - 0.5}] [expr {$drivers_vdd - 0.24}] $width [expr {$drivers_vdd + 0.24}]
foreach x [list $stack_x [expr {$stack_x + 0.9}]] {
    via1 $x $drivers_vdd
    column_strap $x $drivers_vdd
}

# Tie the drivers' vss to the ramp's
set x [expr {$column(drivers_x) - 0.4}]
rect m2 [expr {$ramp_right - 0.5}] [expr {$column(ramp_y)}] [expr {$x + 0.15}] [expr {$column(ramp_y) + 1.0}]
wire m2 0.3 $x [expr {$column(ramp_y) + 0.5}] $x $column(drivers_y)
via1 $x $column(drivers_y)
rect m1 [expr {$x - 0.16}] [expr {$column(drivers_y) - 0.24}] [expr {$column(drivers_x) + 0.3}] [expr {$column(drivers_y) + 0.24}]

# Bring the operand inputs to the top edge on metal2
foreach k {0 1 2 3} {
    foreach memory {a w} {
        set net ${memory}_in$k
        lassign $core_pin($net) cx cy
        set x [expr {$core_x + $cx}]
        set y [expr {$core_y + $cy - 0.35}]
        via1v $x $y
        wire m2 0.3 $x $y $x $height
        pin $net m2 $x [expr {$height - 0.15}]
    }
}

# Label the ports
foreach net {wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn} {
    wire m2 0.2 $driver_x($net) 0 $driver_x($net) 0.5
    pin $net m2 $driver_x($net) 0.15
}
pin cmp m3 $cmp_x 0.15
pin iref m2 [expr {$width - 0.15}] $column_band(iref)
foreach net {vcm_a vcm_w} {
    pin $net m2 [expr {$width - 0.15}] $side_y($net)
}
column_rail_pin vss 0 $column(left_rail) $height
column_rail_pin vdd $rail_x $width $height
save column
puts "layout: column is [format %.2f $width] x [format %.2f $height] um"

# Write the abstract
lef write column -hide
