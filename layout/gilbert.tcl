# Gilbert multiplier

set gilbert(width) 45.2
set gilbert(centre) 20.6
set gilbert(ring) 44.2
set gilbert(q_y) 6.0
set gilbert(w_y) 12.0
set gilbert(ring_top) 15.4
set gilbert(top) 16.2
set gilbert(pitch) 5.6
set gilbert(w_pitch) 5.6
set gilbert(cascode) 33.1
set gilbert(tail_source) 39.0

# List the stubs that the core meets at the top and bottom edges. The a line
# rises between the weight pair and its left dummy.
proc gilbert_stubs {} {
    global gilbert
    set c $gilbert(centre)
    return [list a [expr {$c - $gilbert(pitch)}] a_ref 9.4 \
        w [expr {$c - $gilbert(w_pitch) / 2.0}] w_ref [expr {$c + $gilbert(w_pitch) / 2.0}] \
        vbc $gilbert(cascode) vbp $gilbert(tail_source) vdd 1.0]
}
proc gilbert_outputs {} {
    global gilbert
    set c $gilbert(centre)
    set sd [sd_x 4]
    return [list outp [expr {$c - 3 * $gilbert(pitch) / 2.0 - $sd}] outn $c]
}

proc draw_gilbert {} {
    global gilbert
    edit gilbert
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set c $gilbert(centre)
    set qy $gilbert(q_y)
    set wy $gilbert(w_y)
    set sd [sd_x 4]
    set up {nf 1 guard 0 topc 1 botc 0}
    set down {nf 1 guard 0 topc 0 botc 1}

    # Place the activation quad in one row, outp devices at the ends and
    # outn devices inside, so that the two outputs share a centroid
    set xs {}
    foreach k {0 1 2 3 4 5} {
        lappend xs [expr {$c + $gilbert(pitch) * ($k - 2.5)}]
    }
    lassign $xs d0 a1 a2 a3 a4 d1
    device XMdummy0 $lvt $d0 $qy w 4 l 4 {*}$up
    device XMa1 $lvt $a1 $qy w 4 l 4 {*}$up
    device XMa2 $lvt $a2 $qy w 4 l 4 {*}$down
    device XMa3 $lvt $a3 $qy w 4 l 4 {*}$up
    device XMa4 $lvt $a4 $qy w 4 l 4 {*}$down
    device XMdummy1 $lvt $d1 $qy w 4 l 4 {*}$up

    # Draw the gate lines: a over the row, a_ref under it
    set pad [pad_y $lvt 4]
    wire m1 0.23 [expr {$a1 - 1.98}] [expr {$qy + $pad}] [expr {$a3 + 1.98}] [expr {$qy + $pad}]
    wire m1 0.23 [expr {$a2 - 1.98}] [expr {$qy - $pad}] [expr {$a4 + 1.98}] [expr {$qy - $pad}]

    # Bridge the shared sides: x1, outn, x2
    foreach left [list $a1 $a2 $a3] {
        set x1 [expr {$left + $sd - 0.115}]
        set x2 [expr {$left + $gilbert(pitch) - $sd + 0.115}]
        rect m1 $x1 [expr {$qy - 1.2}] $x2 [expr {$qy + 1.2}]
    }

    # Take the outputs down on metal2, with outn on metal1 under the outp line
    set outp_left [expr {$a1 - $sd}]
    set outp_right [expr {$a4 + $sd}]
    via1v $outp_left [expr {$qy - 1.0}]
    via1v $outp_right [expr {$qy - 1.0}]
    wire m2 0.3 $outp_left 0 $outp_left [expr {$qy - 1.0}]
    wire m2 0.3 $outp_right 1.0 $outp_right [expr {$qy - 1.0}]
    wire m2 0.3 $outp_left 1.0 $outp_right 1.0
    set outn_x [expr {($a2 + $a3) / 2.0}]
    via1 $outn_x [expr {$qy - 1.0}]
    wire m2 0.3 $outn_x 1.6 $outn_x [expr {$qy - 1.0}]
    via1 $outn_x 1.6
    wire m1 0.3 $outn_x 0 $outn_x 1.6

    # Tie the dummies' gates and sides to the well ring
    foreach x [list $d0 $d1] edge [list 1.0 $gilbert(ring)] {
        rect m1 [expr {$x - $sd - 0.115}] [expr {$qy + 1.9}] [expr {$x + $sd + 0.115}] [expr {$qy + $pad + 0.115}]
        rect m1 [expr {$x - $sd - 0.115}] [expr {$qy - 0.15}] [expr {$x + $sd + 0.115}] [expr {$qy + 0.15}]
        wire m1 0.3 $edge $qy $x $qy
    }

    # Place the weight pair, mirrored about the tail, between dummies at the
    # pair's own spacing, then the cascode and tail source
    set w1 [expr {$c - $gilbert(w_pitch) / 2.0}]
    set w2 [expr {$c + $gilbert(w_pitch) / 2.0}]
    set wd0 [expr {$w1 - $gilbert(w_pitch)}]
    set wd1 [expr {$w2 + $gilbert(w_pitch)}]
    device XMdummy2 $lvt $wd0 $wy w 4 l 4 {*}$up
    device XMw1 $lvt $w1 $wy w 4 l 4 {*}$up
    device XMw2 $lvt $w2 $wy w 4 l 4 {*}$up
    device XMdummy3 $lvt $wd1 $wy w 4 l 4 {*}$up
    set mc $gilbert(cascode)
    set mt $gilbert(tail_source)
    device XMc $lvt $mc $wy w 1 l 2 {*}$up
    device XMt sky130_fd_pr__pfet_01v8 $mt $wy w 1 l 8 {*}$up

    # Join the tail from the pair to the cascode on metal2, over the dummy
    rect m1 [expr {$c - 0.77}] [expr {$wy - 1.2}] [expr {$c + 0.77}] [expr {$wy + 1.2}]
    set mc_left [expr {$mc - [sd_x 2]}]
    set tail_y [expr {$wy + 0.3}]
    via1 $c $tail_y
    via1v $mc_left $tail_y
    wire m2 0.3 $c $tail_y $mc_left $tail_y

    # Join the cascode to the tail source, and the tail source to the ring
    rect m1 [expr {$mc + [sd_x 2] - 0.115}] [expr {$wy - 0.4}] [expr {$mt - [sd_x 8] + 0.115}] [expr {$wy + 0.4}]
    wire m1 0.3 [expr {$mt + [sd_x 8]}] $wy $gilbert(ring) $wy

    # Take x1 and x2 up from the quad to the pair on metal2, under the tail
    set x1_x [expr {($a1 + $a2) / 2.0 - 0.2}]
    set x2_x [expr {($a3 + $a4) / 2.0 + 0.6}]
    foreach x [list $x1_x $x2_x] strip [list [expr {$w1 - $sd}] [expr {$w2 + $sd}]] {
        set y [expr {$wy - 0.6}]
        via1 $x [expr {$qy + 1.0}]
        wire m2 0.3 $x [expr {$qy + 1.0}] $x $y
        wire m2 0.3 $x $y $strip $y
        via1v $strip $y
    }

    # Tie the weight dummies' gates and sides up to the top of the ring
    set wpad [expr {$wy + $pad}]
    foreach x [list $wd0 $wd1] {
        rect m1 [expr {$x - $sd - 0.115}] [expr {$wy + 1.9}] [expr {$x + $sd + 0.115}] [expr {$wpad + 0.115}]
        wire m1 0.3 $x $wpad $x $gilbert(ring_top)
        mcon $x $gilbert(ring_top)
    }

    # Take the gates up to the top edge
    foreach {net x} [gilbert_stubs] {
        switch $net {
            a {
                wire m1 0.3 $x [expr {$qy + $pad}] $x $gilbert(top)
            }
            a_ref {
                wire m1 0.2 $x [expr {$qy - $pad}] $x $gilbert(top)
                wire m1 0.23 $x [expr {$qy - $pad}] $a2 [expr {$qy - $pad}]
            }
            w - w_ref {
                wire m1 0.3 $x $wpad $x $gilbert(top)
            }
            vbc - vbp {
                wire m1 0.3 $x [expr {$wy + [pad_y $lvt 1]}] $x $gilbert(top)
            }
        }
    }

    # Draw the well ring, with metal1 on the sides only so that the gate
    # lines can cross the top
    set right $gilbert(ring)
    set ring_top $gilbert(ring_top)
    tap n 0.83 2.03 1.17 [expr {$ring_top + 0.17}]
    tap n [expr {$right - 0.17}] 2.03 [expr {$right + 0.17}] [expr {$ring_top + 0.17}]
    tap n 0.83 2.03 [expr {$right + 0.17}] 2.37
    tap n 0.83 [expr {$ring_top - 0.17}] [expr {$right + 0.17}] [expr {$ring_top + 0.17}]
    foreach x [list 1.0 $right] {
        wire m1 0.3 $x 2.2 $x $ring_top
        for {set y 2.6} {$y < $ring_top - 0.2} {set y [expr {$y + 1.0}]} {
            mcon $x $y
        }
    }
    wire m1 0.3 1.0 $ring_top 1.0 $gilbert(top)
    rect nwell 0 1.7 $gilbert(width) [expr {$ring_top + 0.5}]

    # Label the ports, for checking the cell on its own
    foreach {net x} [gilbert_stubs] {
        pin $net m1 $x [expr {$gilbert(top) - 0.1}]
    }
    lassign [gilbert_outputs] - outp_x - outn_x
    pin outp m2 $outp_x 0.1
    pin outn m1 $outn_x 0.1
    save gilbert
}
