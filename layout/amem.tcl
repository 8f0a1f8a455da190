# Analog memory cell

# Cell outline and device columns
set amem(width) 20.6
set amem(cap_x) 11.2
set amem(n_y) 1.2
set amem(p_y) 3.5
set amem(mid_y) 2.1
set amem(ntap_y) 4.9
set amem(cb_y) 13.8
set amem(unit_pitch) 17.6
set amem(plate_margin) 8.2
set amem(track) 0.4
set amem(left_track) 0.65
foreach k {0 1 2 3 4} {
    set amem(c$k) [expr {$amem(cap_x) + 3.0 * ($k - 2)}]
    set amem(g$k) [expr {$amem(c$k) + 1.5}]
}

# Find the track that takes a pfet gate down. Read A and write B have a
# storage node on their right side. Their gates go down just to the left,
# to keep the control lines off that node's bridge and its rise to the plate.
proc pfet_track {k} {
    global amem
    if {$k == 0 || $k == 2} {
        return [expr {$amem(c$k) - $amem(left_track)}]
    }
    return [expr {$amem(g$k) + $amem(track)}]
}

# Find the heights of a set's storage units, B below A
proc amem_units {plate units} {
    global amem
    set first [expr {$plate == "cb" ? 0 : $units}]
    set ys {}
    for {set k 0} {$k < $units} {incr k} {
        lappend ys [expr {$amem(cb_y) + ($first + $k) * $amem(unit_pitch)}]
    }
    return $ys
}

# Find the top edge over the upper set
proc amem_top {units} {
    global amem
    return [expr {[lindex [amem_units ca $units] end] + $amem(plate_margin)}]
}

# List the pin stubs that the core meets at the bottom edge
proc amem_stubs {} {
    global amem
    return [list \
        rd_a $amem(c0) wr_a $amem(c1) wr_b $amem(c2) rd_b $amem(c3) pre $amem(c4) \
        rd_a_b [pfet_track 0] wr_a_b [pfet_track 1] \
        wr_b_b [pfet_track 2] rd_b_b [pfet_track 3] \
        pre_b [pfet_track 4] \
        out [expr {$amem(g3) - $amem(track)}] vcm [expr {$amem(g4) - $amem(track)}] \
        vdd 0.35 vss [expr {$amem(width) - 0.2}]]
}

proc draw_amem {cell units} {
    global amem
    edit $cell
    set top [amem_top $units]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set small {w 0.42 l 0.15 nf 1 guard 0}
    set ny $amem(n_y)
    set py $amem(p_y)
    set my $amem(mid_y)
    set sd [sd_x 0.15]

    # Place the storage units, top plate on metal4, a set's units one over
    # another
    foreach plate {cb ca} prefix {XCb XCa} {
        set k 1
        foreach y [amem_units $plate $units] {
            set name [expr {$units == 1 ? $prefix : "$prefix$k"}]
            device $name sky130_fd_pr__cap_mim_m3_1 $amem(cap_x) $y w 16 l 16
            incr k
        }
    }

    # Place the gates: read A, write A, write B, read B, precharge
    set names {{XMran XMrap} {XMwan XMwap} {XMwbn XMwbp} {XMrbn XMrbp} {XMpn XMpp}}
    foreach k {0 1 2 3 4} pair $names {
        set x $amem(c$k)
        device [lindex $pair 0] $nfet $x $ny {*}$small topc 0 botc 1
        device [lindex $pair 1] $pfet $x $py {*}$small topc 1 botc 0
    }

    # Join the nfet and pfet sides of each gate
    foreach k {0 1 2 3 4} {
        foreach side {-1 1} {
            set x [expr {$amem(c$k) + $side * $sd}]
            wire m1 0.23 $x [expr {$ny - 0.21}] $x [expr {$py + 0.21}]
        }
    }

    # Take the nfet gates straight down to the control lines
    set pad [pad_y $nfet 0.42]
    foreach k {0 1 2 3 4} {
        wire m1 0.29 $amem(c$k) 0 $amem(c$k) [expr {$ny - $pad + 0.1}]
    }

    # Take the pfet gates down a gap, over the row on metal2 to the right or
    # on metal1 just to the left
    set pad_top [expr {$py + [pad_y $pfet 0.42]}]
    foreach k {0 1 2 3 4} {
        set track [pfet_track $k]
        if {$track > $amem(c$k)} {
            via1 $amem(c$k) $pad_top
            via1 $track $pad_top
            wire m2 0.3 $amem(c$k) $pad_top $track $pad_top
            wire m1 0.2 $track 0 $track $pad_top
        } else {
            rect m1 [expr {$track - 0.1}] [expr {$pad_top - 0.115}] $amem(c$k) [expr {$pad_top + 0.115}]
            wire m1 0.2 $track 0 $track [expr {$pad_top + 0.115}]
        }
    }

    # Bridge the shared sides: sa, in, sb, out. Neighbouring bridges sit
    # at two heights, because their via pads would otherwise touch.
    foreach k {0 1 2 3} {
        set left [expr {$amem(c$k) + $sd}]
        set right [expr {$amem(c[expr {$k + 1}]) - $sd}]
        set y [expr {$my + ($k % 2 ? 0.25 : -0.25)}]
        set bridge($k) $y
        via1v $left $y
        via1v $right $y
        wire m2 0.3 $left $y $right $y
    }

    # Join out from read A to the precharge gate, then take it down
    set left [expr {$amem(c0) - $sd}]
    set right [expr {$amem(c3) + $sd}]
    via1v $left $ny
    via1v $right $ny
    wire m2 0.3 $left $ny $right $ny
    set track [expr {$amem(g3) - $amem(track)}]
    via1 $track $bridge(3)
    wire m1 0.2 $track 0 $track $bridge(3)

    # Take vcm from the precharge gate down the last gap
    set side [expr {$amem(c4) + $sd}]
    set track [expr {$amem(g4) - $amem(track)}]
    via1v $side $ny
    via1 $track $ny
    wire m2 0.3 $side $ny $track $ny
    wire m1 0.2 $track 0 $track $ny

    # Take in up to the top edge, under the capacitors
    set track [expr {$amem(g1) - $amem(track)}]
    via1 $track $bridge(1)
    wire m1 0.2 $track $bridge(1) $track $top

    # Take each storage node up a gap and through metal3 to its top plate.
    # The stacks stand outside the plates, because metal3 must keep 1.34 um
    # from a MIM that it does not belong to.
    foreach plate {cb ca} k {2 0} {
        set track [expr {$amem(g$k) - $amem(track)}]
        set ys [amem_units $plate $units]
        set y [lindex $ys 0]
        via1 $track $bridge($k)
        wire m1 0.2 $track $bridge($k) $track [expr {$y - 0.7}]
        via1 $track [expr {$y - 0.7}]
        wire m2 0.3 0.45 [expr {$y - 0.7}] $track [expr {$y - 0.7}]
        via2 0.45 [expr {$y - 0.7}]
        wire m3 0.4 0.45 [expr {$y - 0.7}] 0.45 $y
        via3 0.45 $y
        rect m4 0.25 [expr {$y - 0.5}] [expr {$amem(cap_x) - 8.2}] [expr {$y + 0.5}]

        # Join the set's top plates across the gaps between units
        if {$units > 1} {
            set plate_x [expr {$amem(cap_x) - 0.73}]
            wire m4 2.0 $plate_x $y $plate_x [lindex $ys end]
        }
    }

    # Draw the substrate and well taps across the cell
    tap p 0.9 [expr {$my - 0.17}] $amem(width) [expr {$my + 0.17}]
    rect li [expr {$amem(width) - 0.5}] [expr {$my - 0.085}] $amem(width) [expr {$my + 0.085}]
    tap n 0.2 [expr {$amem(ntap_y) - 0.17}] [expr {$amem(width) - 1.0}] [expr {$amem(ntap_y) + 0.17}]
    rect nwell 0 2.6 $amem(width) 5.4

    # Draw the supply spines: vdd to the well tap, vss to the substrate tap
    # and both bottom plates
    set vss_x [expr {$amem(width) - 0.2}]
    wire m1 0.3 0.35 0 0.35 $amem(ntap_y)
    mcon 0.35 $amem(ntap_y)
    wire m1 0.4 $vss_x 0 $vss_x $top
    mcon $vss_x $my
    foreach y_unit [concat [amem_units cb $units] [amem_units ca $units]] {
        set y [expr {$y_unit - 3.0}]
        via1 $vss_x $y
        set x [expr {$amem(cap_x) + 7.9}]
        via2 $x $y
        wire m2 0.3 $x $y $vss_x $y
    }

    # Label the ports, for checking the cell on its own
    foreach {net x} [amem_stubs] {
        pin $net m1 $x 0.1
    }
    pin in m1 [expr {$amem(g1) - $amem(track)}] [expr {$top - 0.1}]
    save $cell
}
