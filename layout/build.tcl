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
foreach block $blocks {
    source [file join $here $block.tcl]
}

# Drop the scratch cell that held the generator's first copies
cellname delete device_scratch

# Write every cell, then each block's GDS
writeall force
foreach block $blocks {
    load $block
    gds write $block
    puts "layout: wrote $block.mag and $block.gds"
}
quit -noprompt
