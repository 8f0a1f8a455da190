# Multiply-accumulate core

set here [file dirname [file normalize [info script]]]
foreach part {amem gilbert load} {
    source [file join $here $part.tcl]
}

# Floor plan: four slices, each a memory pair over its multiplier, the right
# two mirrored, and the loads under the middle
set core(slice) $gilbert(width)
set core(middle_gap) 2.0
set core(width) [expr {4 * $core(slice) + $core(middle_gap)}]
set core(centre) [expr {$core(width) / 2.0}]
set core(load_y) 0.0
set core(outn_y) [expr {$core(load_y) + $load(top) + 1.0}]
set core(outp_y) [expr {$core(outn_y) + 1.0}]
set core(gilbert_y) [expr {$core(outp_y) + 1.0}]
set core(jog_y) [expr {$core(gilbert_y) + $gilbert(top) + 0.8}]
set core(lines_y) [expr {$core(gilbert_y) + $gilbert(top) + 1.6}]
set core(amem_y) [expr {$core(lines_y) + 11.6}]

# Control and supply lines, by height over the first and width
set core(lines) {
    vdd 0.0 0.6  vbp 0.8 0.3  vbc 1.5 0.3  vcm_a 2.2 0.3  vcm_w 2.9 0.3
    precharge 3.6 0.3  precharge_b 4.3 0.3  read_a 5.0 0.3  read_a_b 5.7 0.3
    read_b 6.4 0.3  read_b_b 7.1 0.3  write_a 7.8 0.3  write_a_b 8.5 0.3
    write_b 9.2 0.3  write_b_b 9.9 0.3  vss 10.7 0.6
}
foreach {net height width} $core(lines) {
    set line($net) [expr {$core(lines_y) + $height}]
}

# Map the memory pins to the core lines
array set memory_line {
    rd_a read_a rd_a_b read_a_b rd_b read_b rd_b_b read_b_b wr_a write_a
    wr_a_b write_a_b wr_b write_b wr_b_b write_b_b pre precharge pre_b precharge_b
    vdd vdd vss vss
}

# Find a slice's x from its own x. Slices 2 and 3 mirror 1 and 0.
proc slice_x {k local} {
    global core
    if {$k < 2} {
        return [expr {$k * $core(slice) + $local}]
    }
    set right [expr {$core(width) - (3 - $k) * $core(slice)}]
    return [expr {$right - $local}]
}

# Place a cell with its origin at a point, mirrored left to right if asked
proc place {cell name x y mirrored} {
    snap internal
    box values [u $x] [u $y] [u $x] [u $y]
    if {$mirrored} {
        getcell $cell h child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

# Drop a metal1 stub onto a core line
proc tie {x y_from net} {
    global line
    wire m1 0.2 $x $y_from $x $line($net)
    via1 $x $line($net)
}

puts "layout: drawing amem, amem_weight, gilbert and load"
draw_amem amem 1
draw_amem amem_weight 3
draw_gilbert
draw_load
puts "layout: drawing core"
edit core

# Place the leaf cells
foreach k {0 1 2 3} {
    set flip [expr {$k >= 2}]
    set activation [slice_x $k 0]
    set weight [slice_x $k $core(slice)]
    place amem Xma$k $activation $core(amem_y) $flip
    place amem_weight Xmw$k $weight $core(amem_y) [expr {!$flip}]
    place gilbert Xg$k $activation $core(gilbert_y) $flip
}
place load Xl [expr {$core(centre) - $load(width) / 2.0}] $core(load_y) 0

# Draw the core lines across the whole width
foreach {net height width} $core(lines) {
    wire m2 $width 0 $line($net) $core(width) $line($net)
}
wire m2 0.6 0 $core(outp_y) $core(width) $core(outp_y)
wire m2 0.6 0 $core(outn_y) $core(width) $core(outn_y)

foreach k {0 1 2 3} {
    # Tie the memory pins to their lines, and vcm to its own common mode
    foreach memory {a w} {
        foreach {pin local} [amem_stubs] {
            if {$memory == "a"} {set slice_local $local} else {set slice_local [expr {$core(slice) - $local}]}
            set x [slice_x $k $slice_local]
            if {$pin == "vcm"} {
                tie $x $core(amem_y) vcm_$memory
            } elseif {$pin != "out"} {
                tie $x $core(amem_y) $memory_line($pin)
            }
        }
    }

    # Run both read nodes down, across on metal2 under the lines, and into
    # the multiplier
    foreach {pin local} [amem_stubs] {
        if {$pin == "out"} {set out_local $local}
    }
    set stubs [gilbert_stubs]
    set gilbert_top [expr {$core(gilbert_y) + $gilbert(top)}]
    set a_x [slice_x $k $out_local]
    set w_x [slice_x $k [expr {$core(slice) - $out_local}]]
    foreach x [list $a_x $w_x] gate [list [slice_x $k [dict get $stubs a]] [slice_x $k [dict get $stubs w]]] {
        wire m1 0.3 $x $core(jog_y) $x $core(amem_y)
        wire m1 0.3 $gate $gilbert_top $gate $core(jog_y)

        # Make a short jog on metal1, because two vias would crowd each other
        if {abs($x - $gate) < 1.0} {
            rect m1 [expr {min($x, $gate) - 0.15}] [expr {$core(jog_y) - 0.15}] \
                [expr {max($x, $gate) + 0.15}] [expr {$core(jog_y) + 0.15}]
            continue
        }
        via1 $x $core(jog_y)
        via1 $gate $core(jog_y)
        wire m2 0.3 $x $core(jog_y) $gate $core(jog_y)
    }

    # Tie the multiplier pins to their lines
    foreach {pin net} {a_ref vcm_a w_ref vcm_w vbc vbc vbp vbp vdd vdd} {
        set x [slice_x $k [dict get $stubs $pin]]
        wire m1 0.3 $x $gilbert_top $x $line($net)
        via1 $x $line($net)
    }

    # Tie the outputs to the summing lines
    lassign [gilbert_outputs] - outp_local - outn_local
    set x [slice_x $k $outp_local]
    wire m2 0.3 $x $core(outp_y) $x $core(gilbert_y)
    set x [slice_x $k $outn_local]
    wire m1 0.3 $x $core(outn_y) $x $core(gilbert_y)
    via1 $x $core(outn_y)

    # Label the operand inputs at the top edge
    set in_local [expr {$amem(g1) - $amem(track)}]
    foreach memory {a w} local [list $in_local [expr {$core(slice) - $in_local}]] units {1 3} {
        set x [slice_x $k $local]
        set top [expr {$core(amem_y) + [amem_top $units]}]
        wire m1 0.2 $x [expr {$top - 0.6}] $x $top
        pin ${memory}_in$k m1 $x [expr {$top - 0.1}]
    }
}

# Tie the loads to the summing lines and their ground up the middle to vss
set load_x [expr {$core(centre) - $load(width) / 2.0}]
set load_top [expr {$core(load_y) + $load(top)}]
foreach {pin local} [load_stubs] {
    set x [expr {$load_x + $local}]
    switch $pin {
        outp {set y $core(outp_y)}
        outn {set y $core(outn_y)}
        vss {set y $line(vss)}
    }
    if {$pin == "vss"} {
        wire m1 0.6 $x $load_top $x $y
    } else {
        wire m1 0.23 $x $load_top $x $y
    }
    via1 $x $y
}

# Label the ports on the lines, at the left edge
foreach {net height width} $core(lines) {
    pin $net m2 0.2 $line($net)
}
pin outp m2 0.2 $core(outp_y)
pin outn m2 0.2 $core(outn_y)

save core
