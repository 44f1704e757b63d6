# Layout helpers shared by the block scripts

# Draw a generator device into a cell of our own name
# Some generators clamp their sizes in their check step (cap_cmim stops at
# 30 um), so a caller can skip it with check 0.
proc layout_device {name type check args} {
    if {[lsearch [cellname list allcells] $name] >= 0} {return}
    set params [dict merge [sg13g2::${type}_defaults] $args]
    if {$check} {catch {set params [sg13g2::${type}_check $params]}}
    set saved_units [units]
    units internal
    set saved_box [box values]
    cellname create $name
    pushstack $name
    sg13g2::${type}_draw $params
    property library sg13g2
    property gencell $type
    property parameters $params
    popstack
    box values {*}$saved_box
    units {*}$saved_units
}

# Paint a rectangle in microns
proc layout_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a cell by the lower left of its bounding box
proc layout_place {cell x y} {
    box values $x $y $x $y
    getcell $cell
}

# Label a metal3 pad as a port
proc layout_pad {name x1 y1 x2 y2} {
    layout_paint metal3 $x1 $y1 $x2 $y2
    label $name center metal3
    port make
}

# Save a block's cells and write its GDS
proc layout_save {block cells} {
    puts "$block: saving"
    foreach cell $cells {
        cellname filepath $cell build/layout
        load $cell
        save
    }
    gds write build/layout/$block.gds
    puts "$block: wrote build/layout/$block.gds"
}

# Run a drawing command in microns on the internal grid, then restore the units
proc layout_in_microns {command} {
    set saved [list [units] [snap]]
    units microns
    snap internal
    uplevel #0 $command
    units {*}[lindex $saved 0]
    snap [lindex $saved 1]
}
