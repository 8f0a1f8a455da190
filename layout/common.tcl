# Layout helpers

# Give coordinates to Magic in internal units
snap internal

# Convert microns to Magic internal units (5 nm)
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle, corners in microns
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Draw a contact centred at a point, with the pads that its rules ask for
proc mcon {x y} {
    rect li [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via1 whose metal1 pad runs along y, for a narrow vertical strip
proc via1v {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap strip along x or y: kind p (substrate) or n (well)
proc tap {kind x1 y1 x2 y2} {
    set x1 [expr {min($x1, $x2)}]; set x2 [expr {max($x1, $x2)}]
    set y1 [expr {min($y1, $y2)}]; set y2 [expr {max($y1, $y2)}]
    if {$kind == "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
        rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
}

# Place a kit device from its generator. A transistor is placed by the
# centre of its channel, because the generator centres the whole drawing
# and a gate contact on one side only moves the channel off the origin.
# A capacitor is placed by its cell origin. The generator draws a cell
# once for each set of parameters, so the cell is kept and placed again.
array set device_cells {}
array set device_offsets {}
proc device {name kind x y args} {
    global device_cells device_offsets edit_cell
    set key "$kind $args"
    if {![info exists device_cells($key)]} {
        load device_scratch
        box 0 0 0 0
        magic::gencell sky130::$kind scratch_$name {*}$args
        set def [instance list celldef scratch_$name]
        set device_cells($key) $def
        set device_offsets($key) {0 0}
        if {[string match *fet* $kind]} {
            load $def
            snap internal
            select top cell
            select clear
            select area nmos,pmos,pmoslvt,nmoslvt
            lassign [select bbox] x1 y1 x2 y2
            set device_offsets($key) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
            select clear
        }
        load $edit_cell
    }

    # The generator leaves the snap in lambda, so set it back
    snap internal
    lassign $device_offsets($key) dx dy
    set px [expr {[u $x] - $dx}]
    set py [expr {[u $y] - $dy}]
    box values $px $py $px $py
    getcell $device_cells($key) child 0 0 parent $px $py
    identify $name
}

# Open a cell for drawing
proc edit {cell} {
    global edit_cell
    set edit_cell $cell
    load $cell
    snap internal

    # Clear what an earlier build left in the cell
    box values -2000000 -2000000 2000000 2000000
    select area
    delete
    select clear
}

# Label a port on a metal layer at a point
proc pin {name layer x y} {
    snap internal
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# Find the source and drain strips, at +-(l/2 + 0.145) from the channel
# centre, and the gate pads, at +-(w/2 + gap), of a generated device
proc sd_x {l} {
    return [expr {$l / 2.0 + 0.145}]
}
proc pad_y {kind w} {
    if {[string match *nfet* $kind]} {set gap 0.275} else {set gap 0.32}
    return [expr {$w / 2.0 + $gap}]
}

# Read a kit standard cell from a copy in the build folder. writeall writes
# every cell back to the file it was read from, so a cell read from the kit
# would be written into the kit.
proc kit_cell {name} {
    global env
    if {![file exists $name.mag]} {
        file copy [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $name.mag] $name.mag
    }
    return $name
}

# Draw a tap ring, p on vss or n on a well, with metal1 over all four sides
# and contacts every micron from first in, stopping short of each end
proc tap_ring {kind x1 y1 x2 y2 first short} {
    tap $kind [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x1 + 0.17}] [expr {$y2 + 0.17}]
    tap $kind [expr {$x2 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    tap $kind [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y1 + 0.17}]
    tap $kind [expr {$x1 - 0.17}] [expr {$y2 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    wire m1 0.3 $x1 [expr {$y1 - 0.15}] $x1 [expr {$y2 + 0.15}]
    wire m1 0.3 $x2 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    wire m1 0.3 $x1 $y1 $x2 $y1
    wire m1 0.3 $x1 $y2 $x2 $y2
    for {set y [expr {$y1 + $first}]} {$y < $y2 - $short} {set y [expr {$y + 1.0}]} {
        mcon $x1 $y
        mcon $x2 $y
    }
    for {set x [expr {$x1 + $first}]} {$x < $x2 - $short} {set x [expr {$x + 1.0}]} {
        mcon $x $y1
        mcon $x $y2
    }
}
