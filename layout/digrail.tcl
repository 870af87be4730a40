# Digrail layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/common.tcl
foreach part {clamp bias core} {
    if {[file exists $root/layout/$part.tcl]} {
        source $root/layout/$part.tcl
    }
}

# Cells to draw, all by default
set cells {digrail_clamp digrail_bias digrail_detector digrail_predriver digrail_feedback}
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}

# Draw each leaf
foreach cell $cells {
    puts "layout: drawing $cell"
    open_cell $cell
    draw_$cell
    finish $cell [pwd]
}
quit -noprompt
