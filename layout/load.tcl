# Summing loads

set load(width) 61.2
set load(centre) 30.6
set load(y) 4.5
set load(w) 5
set load(pitch) 9.6
set load(outn_joint) 7.9
set load(outp_joint) 8.6
set load(ring_top) 9.4
set load(top) 10.0

# List the stubs that the core meets at the top edge, left to right. The
# outp halves sit outside the outn halves, and vss comes up the middle.
proc load_stubs {} {
    global load
    set c $load(centre)
    set outer [expr {$load(pitch) + $load(pitch) / 2.0 - [sd_x 8]}]
    set inner [expr {$load(pitch) / 2.0 + [sd_x 8]}]
    return [list outp [expr {$c - $outer}] outn [expr {$c - $inner}] vss $c \
        outn [expr {$c + $inner}] outp [expr {$c + $outer}]]
}

proc draw_load {} {
    global load
    edit load
    set nfet sky130_fd_pr__nfet_01v8
    set c $load(centre)
    set y $load(y)
    set sd [sd_x 8]
    set strip_top [expr {$y + $load(w) / 2.0 - 0.1}]
    set pad [expr {$y + [pad_y $nfet $load(w)]}]
    set params [list w $load(w) l 8 nf 1 guard 0 topc 1 botc 0]

    # Place the halves ABBA between dummies: outp, outn, outn, outp
    set xs {}
    foreach k {0 1 2 3 4 5} {
        lappend xs [expr {$c + $load(pitch) * ($k - 2.5)}]
    }
    lassign $xs d0 p1 n1 n2 p2 d1
    device XMdummy0 $nfet $d0 $y {*}$params
    device XMp1 $nfet $p1 $y {*}$params
    device XMn1 $nfet $n1 $y {*}$params
    device XMn2 $nfet $n2 $y {*}$params
    device XMp2 $nfet $p2 $y {*}$params
    device XMdummy1 $nfet $d1 $y {*}$params

    # Tie each gate to its drain, the side that faces the other output
    foreach {net x} [load_stubs] {
        if {$net == "vss"} continue
        if {$x < $c} {set side 1} else {set side -1}
        if {$net == "outn"} {set side [expr {-$side}]}
        set centre [expr {$x - $side * $sd}]
        rect m1 [expr {$x + 0.115 * $side}] $strip_top $centre [expr {$pad + 0.115}]
        wire m1 0.23 $x $strip_top $x $load(top)
    }

    # Join the halves of each output on metal2
    foreach net {outn outp} {
        set joint $load(${net}_joint)
        set ends {}
        foreach {pin x} [load_stubs] {
            if {$pin == $net} {
                via1v $x $joint
                lappend ends $x
            }
        }
        wire m2 0.3 [lindex $ends 0] $joint [lindex $ends 1] $joint
    }

    # Join the sources: outn's in the middle, taken down to the ring and up
    # to vss, and each outp's to the dummy beside it
    foreach left [list $d0 $n1 $p2] {
        rect m1 [expr {$left + $sd - 0.115}] [expr {$y - 1.0}] \
            [expr {$left + $load(pitch) - $sd + 0.115}] [expr {$y + 1.0}]
    }
    wire m1 0.6 $c 1.0 $c $load(top)

    # Tie the dummies' gates and sides to the ring
    set right_edge [expr {$load(width) - 1.0}]
    foreach x [list $d0 $d1] edge [list 1.0 $right_edge] {
        rect m1 [expr {$x - $sd - 0.115}] $strip_top [expr {$x + $sd + 0.115}] [expr {$pad + 0.115}]
        rect m1 [expr {$x - $sd - 0.115}] [expr {$y - 0.15}] [expr {$x + $sd + 0.115}] [expr {$y + 0.15}]
        wire m1 0.3 $edge $y $x $y
    }

    # Draw the substrate ring, with metal1 on three sides and the top open
    # for the outputs
    set far [expr {$load(width) - 0.83}]
    set ring_low [expr {$load(ring_top) - 0.17}]
    set ring_high [expr {$load(ring_top) + 0.17}]
    tap p 0.83 0.83 1.17 $ring_high
    tap p [expr {$far - 0.34}] 0.83 $far $ring_high
    tap p 0.83 0.83 $far 1.17
    tap p 0.83 $ring_low $far $ring_high
    wire m1 0.3 1.0 1.0 1.0 $load(ring_top)
    wire m1 0.3 $right_edge 1.0 $right_edge $load(ring_top)
    wire m1 0.3 1.0 1.0 $right_edge 1.0
    for {set t 1.4} {$t < $load(ring_top)} {set t [expr {$t + 1.0}]} {
        mcon 1.0 $t
        mcon $right_edge $t
    }
    set first [expr {$c - floor($c - 2.0)}]
    for {set t $first} {$t < $right_edge - 0.5} {set t [expr {$t + 1.0}]} {
        mcon $t 1.0
    }

    foreach {net x} [load_stubs] {
        pin $net m1 $x [expr {$load(top) - 0.1}]
    }
    save load
}
