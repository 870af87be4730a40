# Digrail layout

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file dirname [pwd]]
source $root/layout/common.tcl
foreach part {clamp bias core} {
    if {[file exists $root/layout/$part.tcl]} {
        source $root/layout/$part.tcl
    }
}

# Cells to draw, all by default
set cells $digrail_leaves
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}

# Draw each leaf
foreach cell $cells {
    puts "layout: drawing $cell"
    open_cell $cell
    draw_$cell
    finish $cell $output
}

# Clamp netlist with its 960 fingers merged
if {"digrail_clamp" in $cells} {
    extract_merged digrail_clamp $output $root/cells/digrail_clamp.spice
}

quit -noprompt
