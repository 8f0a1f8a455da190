# Ramp comparator

set comparator(width) 76.0
set comparator(centre) 38.0
set comparator(ring) 37.4
set comparator(top) 74.9

# Lines shared along a row, by height
set comparator(vss_y) 0.4
set comparator(vbn_y) 1.4
set comparator(vbn_cascode_y) 2.0
set comparator(vref_y) 72.4
set comparator(ramp_y) 73.2
set comparator(vdd_y) 74.4

# Bands from the bottom: tail array, inverter, mirror and small devices,
# input quad. Stage1 carries only a few fF of its own, and each fF of wire
# on it adds about 0.07 us to the trip at tt, twice that if the fF is to the
# diode line. So the quad sits on the mirror, stage1 stays short and in the
# middle, and the diode line keeps to the outside.
set comparator(tail_ring_bottom) 3.0
set comparator(tail_rows) {4.8 8.6 12.4}
set comparator(tail_ring_top) 15.0
set comparator(inverter_y) 18.4
set comparator(band_bottom) 19.0
set comparator(mirror_y) 23.7
set comparator(small_y) 29.7
set comparator(band_top) 30.7
set comparator(quad_ring_bottom) 32.2
set comparator(quad_rows) {36.6 46.2 55.8 65.4}
set comparator(quad_ring_top) 71.2
set comparator(tail_pitch) 9.1
set comparator(quad_pitch) 17.6
set comparator(mirror_pitch) 9.3

# Vertical trunks on metal3, stage1 on metal4, by offset from the centre
array set trunk {
    tail_ramp -9.5 diode -8.0 ramp -5.0 ibias -4.5 vref -4.0 stage1 0.0
    outn 4.0 outp 5.0 tail_sum 9.5 stage2 30.0 out 32.5
    vbn -33.0 vbn_cascode -32.2 vss -37.4 vdd 37.4
}

proc comparator_x {offset} {
    global comparator
    return [expr {$comparator(centre) + $offset}]
}

proc comparator_trunk {net y1 y2 {width 0.3}} {
    global trunk
    set x [comparator_x $trunk($net)]
    wire m3 $width $x $y1 $x $y2
}

# Stack a via1 and a via2 at one point
proc comparator_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw a tap ring with metal1 over it and contacts every micron
proc comparator_ring {kind x1 y1 x2 y2} {
    tap_ring $kind $x1 $y1 $x2 $y2 0.6 0.4
}

# Place a kit standard cell by its origin, upside down if asked
proc comparator_place {cell name x y flipped} {
    snap internal
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flipped} {
        getcell $cell v child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

proc draw_comparator {} {
    global comparator trunk
    edit comparator
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set width $comparator(width)
    set left [comparator_x -$comparator(ring)]
    set right [comparator_x $comparator(ring)]
    set up {nf 1 guard 0 topc 1 botc 0}
    set down {nf 1 guard 0 topc 0 botc 1}

    # Draw the rails and the shared lines across the whole width
    foreach layer {m1 m2} {
        rect $layer 0 0 $width 0.8
        rect $layer 0 [expr {$comparator(vdd_y) - 0.5}] $width $comparator(top)
    }
    tap p 0.4 [expr {$comparator(vss_y) - 0.17}] [expr {$width - 0.4}] [expr {$comparator(vss_y) + 0.17}]
    for {set x 0.9} {$x < $width - 0.6} {set x [expr {$x + 1.0}]} {
        mcon $x $comparator(vss_y)
        via1 $x $comparator(vss_y)
        via1 $x $comparator(vdd_y)
    }
    foreach net {vbn vbn_cascode vref ramp} {
        wire m2 0.3 0 $comparator(${net}_y) $width $comparator(${net}_y)
    }

    # Place the input quad: each 15/15 device in two 7.5/15 halves, the four
    # devices on one centroid, between full-size dummies. Every stage1 drain
    # faces the middle and every diode drain the outside, so each device's
    # halves point opposite ways. Stage1 strips carry metal1 over 20% of
    # their width only, to keep their capacitance down.
    set quad {{r v} {n p} {p n} {v r}}
    array set gate {r ramp v vref n outn p outp}
    array set source {r tail_ramp v tail_ramp n tail_sum p tail_sum}
    set pitch $comparator(quad_pitch)
    set sd [sd_x 15]
    set pad [pad_y $lvt 7.5]
    set columns [list [comparator_x [expr {-1.5 * $pitch}]] [comparator_x [expr {-0.5 * $pitch}]] \
        [comparator_x [expr {0.5 * $pitch}]] [comparator_x [expr {1.5 * $pitch}]]]
    set half_x [expr {$sd + 0.115}]
    set gate_left [comparator_x -7.0]
    set gate_right [comparator_x 7.0]
    set stage1_x [comparator_x $trunk(stage1)]
    set diode_x [comparator_x $trunk(diode)]
    foreach y $comparator(quad_rows) devices $quad k {0 1 2 3} {
        lassign $columns d0 x0 x1 d1
        set half0 [lindex $devices 0]
        set half1 [lindex $devices 1]
        if {$half0 in {v p}} {
            set thin0 {viasrc 20}
            set thin1 {}
            set stage1_strip [expr {$x0 + $sd}]
            set diode_strip [expr {$x1 + $sd}]
            set sources [list [expr {$x0 - $sd}] [expr {$x1 - $sd}]]
        } else {
            set thin0 {}
            set thin1 {viadrn 20}
            set stage1_strip [expr {$x1 - $sd}]
            set diode_strip [expr {$x0 - $sd}]
            set sources [list [expr {$x0 + $sd}] [expr {$x1 + $sd}]]
        }
        device XMdummy_q${k}a $lvt $d0 $y w 7.5 l 15 {*}$up
        device XM${half0}_q$k $lvt $x0 $y w 7.5 l 15 {*}$up {*}$thin0
        device XM${half1}_q$k $lvt $x1 $y w 7.5 l 15 {*}$up {*}$thin1
        device XMdummy_q${k}b $lvt $d1 $y w 7.5 l 15 {*}$up

        # Tie the dummies whole to the ring
        foreach x [list $d0 $d1] edge [list $left $right] {
            rect m1 [expr {$x - $half_x}] [expr {$y - 3.75}] [expr {$x + $half_x}] [expr {$y + $pad + 0.115}]
            wire m1 0.3 $edge $y $x $y
        }

        # Take stage1 to the middle trunk, the diode drain along the row to
        # its trunk, and both sources to the tail
        via1v $stage1_strip $y
        wire m2 0.3 $stage1_strip $y $stage1_x $y
        via2 $stage1_x $y
        via3 $stage1_x $y
        set diode_y [expr {$y + 2.5}]
        via1v $diode_strip $diode_y
        wire m2 0.3 $diode_strip $diode_y $diode_x $diode_y
        via2 $diode_x $diode_y
        set tail_x [comparator_x $trunk($source($half0))]
        set xs [concat $sources $tail_x]
        set source_y [expr {$y - 1.2}]
        foreach x $sources {
            via1v $x $source_y
        }
        wire m2 0.3 [tcl::mathfunc::min {*}$xs] $source_y [tcl::mathfunc::max {*}$xs] $source_y
        via2 $tail_x $source_y

        # Tie the gates, the left half's stub at the pad and the right
        # half's one step up
        set pad_at [expr {$y + $pad}]
        set g0_x [comparator_x $trunk($gate($half0))]
        set g1_x [comparator_x $trunk($gate($half1))]
        via1 $gate_left $pad_at
        wire m2 0.3 $gate_left $pad_at $g0_x $pad_at
        via2 $g0_x $pad_at
        set jog [expr {$pad_at + 0.7}]
        via1 $gate_right $pad_at
        wire m2 0.3 $gate_right $pad_at $gate_right $jog
        wire m2 0.3 $g1_x $jog $gate_right $jog
        via2 $g1_x $jog
    }

    # Draw well taps between the rows, so that no channel lies far from a tap
    foreach y [lrange $comparator(quad_rows) 0 end-1] {
        set tap_y [expr {$y + 5.2}]
        tap n [expr {$left + 0.6}] [expr {$tap_y - 0.17}] [expr {$right - 0.6}] [expr {$tap_y + 0.17}]
        wire m1 0.3 $left $tap_y $right $tap_y
        for {set x [expr {$left + 1.2}]} {$x < $right - 0.9} {set x [expr {$x + 1.0}]} {
            mcon $x $tap_y
        }
    }

    # Run the quad trunks up to the shared lines and the top edge
    lassign $comparator(quad_rows) q0 q1 q2 q3
    comparator_trunk ramp [expr {$q0 + $pad}] $comparator(ramp_y)
    via2 [comparator_x $trunk(ramp)] $comparator(ramp_y)
    comparator_trunk vref [expr {$q0 + $pad + 0.7}] $comparator(vref_y)
    via2 [comparator_x $trunk(vref)] $comparator(vref_y)
    comparator_trunk outn [expr {$q1 + $pad}] $comparator(top)
    comparator_trunk outp [expr {$q1 + $pad + 0.7}] $comparator(top)

    # Draw the well ties round the quad, joined to the vdd rail. The wells
    # run to the cell's sides, so that copies in a row share them.
    comparator_ring n $left $comparator(quad_ring_bottom) $right $comparator(quad_ring_top)
    foreach x [list $left $right] {
        wire m1 0.3 $x $comparator(quad_ring_top) $x $comparator(vdd_y)
    }
    rect nwell 0 [expr {$comparator(quad_ring_bottom) - 0.35}] $width [expr {$comparator(quad_ring_top) + 0.35}]

    # Place the mirror load side by side between full-size dummies, both
    # drains on the left, so that the diode and stage1 strips never sit
    # together
    set y $comparator(mirror_y)
    set pitch $comparator(mirror_pitch)
    set sd [sd_x 8]
    set mpad [pad_y $nfet 8]
    set band $comparator(band_bottom)
    set la [comparator_x [expr {-0.5 * $pitch}]]
    set lb [comparator_x [expr {0.5 * $pitch}]]
    set md0 [comparator_x [expr {-1.5 * $pitch}]]
    set md1 [comparator_x [expr {1.5 * $pitch}]]
    device XMdummy_m0 $nfet $md0 $y w 8 l 8 {*}$up
    device XMla $nfet $la $y w 8 l 8 {*}$up
    device XMlb $nfet $lb $y w 8 l 8 {*}$up viadrn 40
    device XMdummy_m1 $nfet $md1 $y w 8 l 8 {*}$up
    foreach x [list $md0 $md1] {
        rect m1 [expr {$x - $sd - 0.115}] $band [expr {$x + $sd + 0.115}] [expr {$y + $mpad + 0.115}]
    }
    set mgate [expr {$y + $mpad}]
    wire m1 0.23 [expr {$la - 3.98}] $mgate [expr {$lb + 3.98}] $mgate
    set la_drain [expr {$la - $sd}]
    rect m1 [expr {$la_drain - 0.115}] [expr {$y + 3.9}] [expr {$la - 3.9}] [expr {$mgate + 0.115}]
    foreach x [list [expr {$la + $sd}] [expr {$lb + $sd}]] {
        wire m1 0.23 $x $band $x [expr {$y - 3.9}]
    }
    comparator_stack $diode_x $mgate
    comparator_trunk diode $mgate [expr {[lindex $comparator(quad_rows) end] + 2.5}]

    # Place the clamp and the second stage over the mirror, gates down on
    # the stage1 line, and join the mirror's drain to stage1 on metal4
    set small $comparator(small_y)
    set spad [pad_y $nfet 0.42]
    set stage [comparator_x 2.5]
    set clamp [comparator_x 9.5]
    device XM2 sky130_fd_pr__nfet_01v8_lvt $stage $small w 0.42 l 0.5 {*}$down
    device XMc $nfet $clamp $small w 0.42 l 8 {*}$down
    set stage1_line [expr {$small - $spad}]
    set clamp_drain [expr {$clamp - $sd}]
    comparator_stack $stage1_x $stage1_line
    via3 $stage1_x $stage1_line
    wire m1 0.23 $stage1_x $stage1_line [expr {$clamp_drain + 0.5}] $stage1_line
    rect m1 [expr {$clamp_drain - 0.115}] $stage1_line [expr {$clamp_drain + 0.5}] [expr {$small - 0.1}]
    foreach x [list [expr {$stage + [sd_x 0.5]}] [expr {$clamp + $sd}]] {
        wire m1 0.23 $x [expr {$small + 0.1}] $x $comparator(band_top)
    }
    wire m4 0.3 $stage1_x $y $stage1_x [lindex $comparator(quad_rows) end]
    set lb_drain [expr {$lb - $sd}]
    via1v $lb_drain $y
    wire m2 0.3 $stage1_x $y $lb_drain $y
    via2 $stage1_x $y
    via3 $stage1_x $y

    # Take stage2 out to the right and down to the inverter and the load
    # units, well away from the ramp and vref
    set stage_drain [expr {$stage - [sd_x 0.5]}]
    set stage2_x [comparator_x $trunk(stage2)]
    via1v $stage_drain $small
    wire m2 0.3 $stage_drain $small $stage2_x $small
    via2 $stage2_x $small

    # Place the bias sink left of the mirror, gates down to the bias trunks
    set cascode [comparator_x -30.0]
    set sink [comparator_x -24.0]
    device XMsc $nfet $cascode $y w 0.42 l 2 {*}$down
    device XMs $nfet $sink $y w 0.42 l 5.5 {*}$down
    set cascode_sd [sd_x 2]
    set sink_sd [sd_x 5.5]
    rect m1 [expr {$cascode + $cascode_sd - 0.115}] [expr {$y - 0.15}] [expr {$sink - $sink_sd + 0.115}] [expr {$y + 0.15}]
    set cascode_pad [expr {$y - $spad}]
    set vbn_cascode_x [comparator_x $trunk(vbn_cascode)]
    wire m1 0.23 $vbn_cascode_x $cascode_pad $cascode $cascode_pad
    comparator_stack $vbn_cascode_x $cascode_pad
    comparator_trunk vbn_cascode $comparator(vbn_cascode_y) $cascode_pad
    via2 $vbn_cascode_x $comparator(vbn_cascode_y)
    set vbn_x [comparator_x $trunk(vbn)]
    set vbn_jog [expr {$y - 1.3}]
    wire m1 0.3 $sink $cascode_pad $sink $vbn_jog
    wire m1 0.3 $vbn_x $vbn_jog $sink $vbn_jog
    comparator_stack $vbn_x $vbn_jog
    comparator_trunk vbn $comparator(vbn_y) $vbn_jog
    via2 $vbn_x $comparator(vbn_y)
    set sink_vss [expr {$sink + $sink_sd + 0.8}]
    rect m1 [expr {$sink + $sink_sd - 0.115}] [expr {$y - 0.15}] [expr {$sink_vss + 0.15}] [expr {$y + 0.15}]
    wire m1 0.3 $sink_vss $band $sink_vss $y
    set ibias_x [comparator_x $trunk(ibias)]
    via1v [expr {$cascode - $cascode_sd}] $y
    wire m2 0.3 [expr {$cascode - $cascode_sd}] $y $ibias_x $y
    via2 $ibias_x $y

    # Draw the substrate ring round the band, strapped down to the vss rail
    comparator_ring p $left $band $right $comparator(band_top)
    set vss_x [comparator_x $trunk(vss)]
    comparator_trunk vss $comparator(vss_y) [expr {$band + 5.0}] 0.6
    comparator_stack $vss_x [expr {$band + 5.0}]
    via2 $vss_x $comparator(vss_y)

    # Place the kit inverter upside down between the band and the tail
    # array, so that its ground meets the band and its supply the tails
    set cell sky130_fd_sc_hd__inv_1
    set inverter [comparator_x 26.0]
    set inverter_y $comparator(inverter_y)
    comparator_place $cell Xinv $inverter $inverter_y 1
    rect m1 $inverter $inverter_y [expr {$inverter + 1.38}] $band
    rect m1 $inverter $comparator(tail_ring_top) [expr {$inverter + 1.38}] [expr {$inverter_y - 2.72}]
    rect nwell [expr {$inverter - 0.2}] [expr {$comparator(tail_ring_top) + 0.2}] \
        [expr {$inverter + 1.6}] [expr {$inverter_y - 1.5}]
    set a_x [expr {$inverter + 0.485}]
    set a_y [expr {$inverter_y - 1.195}]
    mcon $a_x $a_y
    via1 $a_x $a_y
    wire m2 0.3 $a_x $a_y $stage2_x $a_y
    via2 $stage2_x $a_y
    set y_x [expr {$inverter + 0.935}]
    set out_x [comparator_x $trunk(out)]
    mcon $y_x $a_y
    wire m1 0.23 $y_x $a_y $out_x $a_y
    comparator_stack $out_x $a_y
    comparator_trunk out 0 $a_y

    # Place the tail array: seven tail_ramp units (a), seven tail_sum units
    # (b), the diode (d), the second-stage loads (s) and fillers (f), on one
    # centroid, between short dummies
    set tail_rows {{f a b a b b a} {f s a d b s f} {b a b a b a f}}
    set pitch $comparator(tail_pitch)
    set sd [sd_x 8]
    set tpad [pad_y $pfet 2]
    set dummy_offset [expr {3 * $pitch + 4.29 + 0.52 + 0.79}]
    set dummy_half [expr {[sd_x 1] + 0.115}]
    array set track {a -0.6 b 0.0 s 0.6}
    array set track_net {a tail_ramp b tail_sum s stage2}
    foreach y $comparator(tail_rows) units $tail_rows k {0 1 2} {
        set vdd_y [expr {$y - 1.6}]
        wire m1 0.4 $left $vdd_y $right $vdd_y
        foreach side {-1 1} {
            set x [comparator_x [expr {$side * $dummy_offset}]]
            device XMdummy_t${k}_$side $pfet $x $y w 2 l 1 {*}$down
            rect m1 [expr {$x - $dummy_half}] [expr {$vdd_y - 0.2}] [expr {$x + $dummy_half}] [expr {$y + 1.0}]
        }
        set active {}
        array unset ends
        foreach unit $units column {-3 -2 -1 0 1 2 3} {
            set x [comparator_x [expr {$column * $pitch}]]
            if {$unit == "f"} {
                device XMfiller_t${k}_$column $pfet $x $y w 2 l 8 {*}$down
                rect m1 [expr {$x - $sd - 0.115}] [expr {$vdd_y - 0.2}] [expr {$x + $sd + 0.115}] [expr {$y + 1.0}]
                continue
            }
            device XM${unit}_t${k}_$column $pfet $x $y w 2 l 8 {*}$up
            lappend active $x
            rect m1 [expr {$x - $sd - 0.115}] [expr {$vdd_y - 0.2}] [expr {$x - $sd + 0.115}] [expr {$y - 0.9}]
            set strip [expr {$x + $sd}]
            if {$unit == "d"} {
                rect m1 [expr {$strip - 0.115}] [expr {$y + 0.9}] [expr {$strip + 0.115}] [expr {$y + $tpad}]
                continue
            }
            via1v $strip [expr {$y + $track($unit)}]
            lappend ends($unit) $strip
        }

        # Join the gates over the active units, and the drains to the trunks
        set gate_y [expr {$y + $tpad}]
        wire m1 0.23 [expr {[lindex $active 0] - 3.98}] $gate_y [expr {[lindex $active end] + 3.98}] $gate_y
        comparator_stack [comparator_x $trunk(ibias)] $gate_y
        foreach unit [array names ends] {
            set x [comparator_x $trunk($track_net($unit))]
            set xs [concat $ends($unit) $x]
            set track_y [expr {$y + $track($unit)}]
            wire m2 0.26 [tcl::mathfunc::min {*}$xs] $track_y [tcl::mathfunc::max {*}$xs] $track_y
            via2 $x $track_y
        }
    }

    # Run the tail trunks up to the quad, and the bias and stage2 trunks
    lassign $comparator(tail_rows) t0 t1 t2
    comparator_trunk tail_ramp [expr {$t0 + $track(a)}] [expr {$q3 - 1.2}]
    comparator_trunk tail_sum [expr {$t0 + $track(b)}] [expr {$q2 - 1.2}]
    comparator_trunk ibias [expr {$t0 + $tpad}] $comparator(mirror_y)
    comparator_trunk stage2 [expr {$t1 + $track(s)}] $small

    # Draw the well ties round the tail array, strapped up to the quad's ring
    comparator_ring n $left $comparator(tail_ring_bottom) $right $comparator(tail_ring_top)
    rect nwell 0 [expr {$comparator(tail_ring_bottom) - 0.35}] $width [expr {$comparator(tail_ring_top) + 0.35}]
    set vdd_x [comparator_x $trunk(vdd)]
    set tail_middle [expr {($comparator(tail_ring_bottom) + $comparator(tail_ring_top)) / 2.0}]
    set quad_strap [expr {[lindex $comparator(quad_rows) 1] + 2.4}]
    comparator_trunk vdd $tail_middle $comparator(vdd_y) 0.6
    comparator_stack $vdd_x $tail_middle
    comparator_stack $vdd_x $quad_strap
    via2 $vdd_x $comparator(vdd_y)

    # Label the row's lines at the left edge, outp and outn at the top and
    # out at the bottom
    foreach net {vss vbn vbn_cascode vref ramp vdd} {
        pin $net m2 0.2 $comparator(${net}_y)
    }
    foreach net {outp outn} {
        pin $net m3 [comparator_x $trunk($net)] [expr {$comparator(top) - 0.15}]
    }
    pin out m3 $out_x 0.15
    save comparator
}

# Read the kit inverter from a copy beside the build
kit_cell sky130_fd_sc_hd__inv_1
puts "layout: drawing comparator"
draw_comparator
