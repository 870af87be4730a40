# Layout helpers

# Leaves of the macro, in drawing order
set digrail_leaves {digrail_clamp digrail_bias digrail_detector digrail_predriver digrail_feedback}

# Units in micrometres throughout
snap internal

proc um {value} {
    return [expr {round($value * 200.0)}]
}

# Start an empty cell
proc open_cell {name} {
    load $name -silent
    box 0 0 0 0
}

# Place a device from the kit's generator with its lower left corner at x y
proc place {instance device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$args
    select cell $instance
    set bbox [box values]
    move [expr {[um $x] - [lindex $bbox 0]}]i [expr {[um $y] - [lindex $bbox 1]}]i
    set bbox [box values]
    select clear
    return [lmap value $bbox {expr {$value / 200.0}}]
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Lower MIM plate, capm over metal3, with its contact to metal4 in the box given
# Returns the area of the plate.
proc lower_plate {x0 y0 x1 y1 contact} {
    rect capm $x0 $y0 $x1 $y1
    rect mimcc {*}$contact
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# Upper MIM plate, capm2 over metal4 with its contact up to metal5 over it
# Returns the area of the plate.
proc upper_plate {x0 y0 x1 y1} {
    rect capm2 $x0 $y0 $x1 $y1
    rect mim2cc [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect metal5 $x0 $y0 $x1 $y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# Paint a rectangle and label it as a port
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Metals below and above each contact type
set contact_layers {
    mcon {locali metal1}
    via1 {metal1 metal2}
    via2 {metal2 metal3}
    via3 {metal3 metal4}
}

# Paint one contact with its two metals around it
proc paint_contact {type x0 y0 x1 y1} {
    global contact_layers
    set margin 0.1
    foreach layer [dict get $contact_layers $type] {
        rect $layer [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# Stack contacts from one metal up to another
proc via_stack {from to x0 y0 x1 y1} {
    set order {mcon via1 via2 via3}
    set levels {locali metal1 metal2 metal3 metal4}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set level $first} {$level < $last} {incr level} {
        paint_contact [lindex $order $level] $x0 $y0 $x1 $y1
    }
}

# Minimum via1 centred on a point, metal1 taller than the cut
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Minimum via2 centred on a point
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Write the cell as GDS into the build folder
proc finish {name folder} {
    select clear
    save $name
    gds write $folder/$name.gds
    puts "layout: wrote $folder/$name.gds"
}

# Size of a cell in micrometres
proc cell_size {name} {
    load $name -silent
    select top cell
    set bbox [box values]
    select clear
    return [lmap value $bbox {expr {$value / 200.0}}]
}

# Print the size and area of a cell
proc report_size {name} {
    lassign [cell_size $name] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    puts [format "layout: %s is %.2f x %.2f um, %.0f um2" $name $width $height [expr {$width * $height}]]
}

# Extract a drawn cell with its parallel devices merged
# Fingers that share every terminal and size become one device with M, which
# keeps the netlist exact and cuts the simulation time of a wide array. The
# cell is flattened first, as for sign-off, so that wells joined across
# generator cells are seen whole.
proc extract_merged {name folder schematic} {
    load $name -silent
    flatten ${name}_flat
    load ${name}_flat -silent
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $folder/$name.spice

    # Name and port order of the schematic
    set handle [open $schematic]
    regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" [read $handle] -> ports
    close $handle
    set handle [open $folder/$name.spice]
    set netlist [read $handle]
    close $handle
    regexp -line -nocase "^\\.subckt\\s+${name}_flat\\s+(.*)$" $netlist line drawn
    if {[lsort [string toupper $drawn]] ne [lsort [string toupper $ports]]} {
        error "extracted ports of $name ($drawn) differ from the schematic's ($ports)"
    }
    # Name the nets of leaves as the sign-off tool probes them, x1/n as x1_n
    regsub -all {(\s[A-Za-z]\w*)\.([A-Za-z]\w*)} $netlist {\1_\2} netlist
    set handle [open $folder/$name.spice w]
    puts -nonewline $handle [string map [list $line ".subckt $name [string trim $ports]"] $netlist]
    close $handle
    puts "layout: extracted $folder/$name.spice"
}
