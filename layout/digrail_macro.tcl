# Digrail macro layout

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file dirname [pwd]]
source $root/layout/common.tcl
source $root/layout/macro.tcl

# Leaves as written
# Magic writes the high-resistance poly marker of a resistor cell only the
# first time that it writes the cell in a session, so the macro reads the
# leaves' GDS read-only in a session of its own, which keeps them exactly.
gds readonly true
foreach cell $digrail_leaves {
    puts "layout: reading $output/$cell.gds"
    gds read $output/$cell.gds
}

# Macro
puts "layout: drawing the macro digrail"
open_cell digrail
draw_digrail
finish digrail $output
report_size digrail

# Abstract for placement, every used metal hidden under obstructions
lef write $output/digrail.lef -hide
puts "layout: wrote $output/digrail.lef"

# Macro netlist with the clamp's fingers merged
extract_merged digrail $output $root/cells/digrail.spice
quit -noprompt
