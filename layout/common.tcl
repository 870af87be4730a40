# Layout helpers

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

# Paint a rectangle and label it as a port
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Write the cell as GDS into the build folder
proc finish {name folder} {
    select clear
    save $name
    gds write $folder/$name.gds
    puts "layout: wrote $folder/$name.gds"
}
