# Layout build

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# Draw the blocks named in BLOCKS, each by its own script, in one session so
# that the generated device cells get one set of names
if {[info exists env(BLOCKS)] && $env(BLOCKS) != ""} {
    set blocks $env(BLOCKS)
} else {
    set blocks {core}
}
# A macro's script sets many globals of its own, so they are dropped once it
# is drawn, to keep the next macro's names clear
proc forget_globals {kept} {
    foreach name [info globals] {
        if {[lsearch -exact $kept $name] < 0} {
            uplevel #0 [list unset -nocomplain $name]
        }
    }
}
set macros {column row4}
foreach block $blocks {
    set kept [concat [info globals] kept]
    source [file join $here $block.tcl]
    if {[lsearch -exact $macros $block] >= 0} {
        forget_globals $kept
    }
}

# Drop the scratch cell that held the generator's first copies
cellname delete device_scratch

# Refuse to write a cell that was read from the kit
foreach cell [cellname list allcells] {
    set path [cellname list filepath $cell]
    if {[info exists env(PDK_ROOT)] && [string first $env(PDK_ROOT) $path] == 0} {
        puts "error: $cell was read from the kit ($path), and writeall would write it there"
        quit -noprompt
    }
}

# Write every cell, then each block's GDS
writeall force
foreach block $blocks {
    load $block
    gds write $block
    puts "layout: wrote $block.mag and $block.gds"
}
quit -noprompt
