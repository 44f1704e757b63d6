# Switching pairs layout

namespace eval pairs {
    variable pitch_x 6.7
    variable pitch_y 7.11
    variable columns 14
    variable rows 10

    # array origin (lower-left of unit 0,0)
    variable origin_x 9.6
    variable origin_y 7.1

    # device origin above the lower-left corner of its GDS bounding box
    variable device_x 3.35
    variable device_y 3.33

    # column track offsets from a unit's centre
    variable collector_x 2.6
    variable emitter_x 1.2
    variable track_width 0.5

    # base tracks below each active row, nearest first
    variable base_offsets {2.2 3.4 4.6}
    variable base_width 0.6

    # left-edge spines between two VSS shields
    variable spine_x {RFP 3.9 LO 5.1 RFN 6.3}
    variable spine_width 0.6
    variable shield_x {2.8 7.4}
    variable shield_width 0.4
    variable track_start 2.6

    # port order of the schematic
    variable ports {LO RFP RFN OUTP OUTN TAILA TAILB VSS}
}

proc pairs::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pairs::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place one via cut with its metal landings on both sides.
proc pairs::via {cut x y} {
    switch $cut {
        via1 { square metal1 $x $y 0.4; square metal2 $x $y 0.4 }
        via2 { square metal2 $x $y 0.4; square metal3 $x $y 0.4 }
    }
    square $cut $x $y 0.3
}

# Draw two horizontal tracks that swap places at x = centre. The track that
# starts on y_first jogs on metal1 and ends on y_second; the other track
# crosses on metal2.
proc pairs::twisted_pair {y_first y_second x_start x_end centre width} {
    set half [expr {$width / 2.0}]
    rect metal2 $x_start [expr {$y_first - $half}] [expr {$centre - 0.6}] [expr {$y_first + $half}]
    via via1 [expr {$centre - 0.8}] $y_first
    rect metal1 [expr {$centre - 1.0}] [expr {min($y_first, $y_second) - 0.2}] [expr {$centre - 0.6}] [expr {max($y_first, $y_second) + 0.2}]
    rect metal1 [expr {$centre - 1.0}] [expr {$y_second - 0.2}] [expr {$centre + 1.0}] [expr {$y_second + 0.2}]
    via via1 [expr {$centre + 0.8}] $y_second
    rect metal2 [expr {$centre + 0.6}] [expr {$y_second - $half}] $x_end [expr {$y_second + $half}]

    rect metal2 $x_start [expr {$y_second - $half}] [expr {$centre + 0.25}] [expr {$y_second + $half}]
    rect metal2 [expr {$centre - 0.25}] [expr {min($y_first, $y_second) - $half}] [expr {$centre + 0.25}] [expr {max($y_first, $y_second) + $half}]
    rect metal2 [expr {$centre - 0.25}] [expr {$y_first - $half}] $x_end [expr {$y_first + $half}]
}

proc pairs::pad {name x1 y1 x2 y2} {
    variable ports
    rect metal3 $x1 $y1 $x2 $y2
    label $name center metal3
    port make [expr {[lsearch $ports $name] + 1}]
}

# Open a cell and clear it, so that sourcing this script again redraws it.
proc pairs::fresh {name} {
    load $name -silent
    select clear
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# Map of the 8 x 12 active array, bottom row first.
# The left half of rows 0-3 is a checkerboard of rf and lo units with A and B
# alternating in column pairs. The right half mirrors it with A and B swapped,
# and rows 4-7 repeat rows 3-0 with A and B swapped, so every device keeps its
# centroid at the centre, 3 units per row and 2 per column.
proc pairs::device_map {} {
    set swap {A_rf B_rf B_rf A_rf A_lo B_lo B_lo A_lo}
    set map {}
    for {set row 0} {$row < 4} {incr row} {
        set left {}
        for {set column 0} {$column < 6} {incr column} {
            set kind [expr {($row + $column) % 2 ? "lo" : "rf"}]
            set side [expr {($row + $column / 2) % 2 ? "B" : "A"}]
            lappend left ${side}_$kind
        }
        set right {}
        foreach unit [lreverse $left] {
            lappend right [dict get $swap $unit]
        }
        lappend map [concat $left $right]
    }
    foreach line [lreverse $map] {
        set mirrored {}
        foreach unit $line {
            lappend mirrored [dict get $swap $unit]
        }
        lappend map $mirrored
    }
    return $map
}

# Make the device cell from the kit's PCell.
proc pairs::make_device {} {
    set gds build/layout/devices/pairs_npn.gds
    file mkdir build/layout/devices
    puts "pairs: generating $gds"
    exec $::env(PYTHON_EXE) layout/pcells.py $gds pairs_npn npn13G2 Nx=1
    gds readonly true
    gds read $gds
    save_cell pairs_npn_pcell
    save_cell pairs_npn
}

# Place a cell with its origin at x, y.
proc pairs::place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pairs::save_cell {name} {
    load $name -silent
    cellname filepath $name build/layout
    save
}

# Draw a unit cell around the device origin: the device with its collector
# and emitter taken to the column tracks. Side -1 is left, +1 right.
proc pairs::make_unit {name collector_side emitter_side} {
    variable collector_x
    variable emitter_x

    fresh $name
    place pairs_npn 0 0

    # take the collector strip out to its track
    set xc [expr {$collector_side * $collector_x}]
    set inner [expr {$collector_side * 0.9}]
    rect metal1 [expr {min($inner, $xc)}] 1.01 [expr {max($inner, $xc)}] 1.25
    via via1 $xc 1.13
    via via2 $xc 1.13

    # take the emitter plate out to its track
    set xe [expr {$emitter_side * $emitter_x}]
    set inner [expr {$emitter_side * 0.9}]
    set outer [expr {$xe + $emitter_side * 0.2}]
    rect metal2 [expr {min($inner, $outer)}] -0.35 [expr {max($inner, $outer)}] 0.35
    via via2 $xe 0
    save_cell $name
}

# Draw the dummy: collector, base and emitter shorted on metal1.
proc pairs::make_dummy {} {
    fresh pairs_dummy
    place pairs_npn 0 0
    rect metal1 -0.975 -1.26 0.975 1.25
    save_cell pairs_dummy
}

proc pairs::draw {} {
    variable pitch_x
    variable pitch_y
    variable columns
    variable rows
    variable origin_x
    variable origin_y
    variable device_x
    variable device_y
    variable collector_x
    variable emitter_x
    variable track_width
    variable base_offsets
    variable base_width
    variable spine_x
    variable spine_width
    variable shield_x
    variable shield_width
    variable track_start

    make_device

    # draw the unit cells, each B unit mirroring an A unit
    make_unit pairs_unit_arf 1 -1
    make_unit pairs_unit_alo -1 -1
    make_unit pairs_unit_brf -1 1
    make_unit pairs_unit_blo 1 1
    make_dummy

    fresh pairs

    set width [expr {$columns * $pitch_x}]
    set height [expr {$rows * $pitch_y}]
    set left $origin_x
    set bottom $origin_y
    set right [expr {$left + $width}]
    set top [expr {$bottom + $height}]
    set centre_x [expr {$left + $width / 2.0}]

    # place the array
    puts "pairs: placing [expr {$columns * $rows}] units"
    set map [device_map]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + $column * $pitch_x}]
            set y [expr {$bottom + $row * $pitch_y}]
            if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
                set cell pairs_dummy
            } else {
                set unit [lindex $map [expr {$row - 1}] [expr {$column - 1}]]
                set cell pairs_unit_[string tolower [string map {_ ""} $unit]]
            }
            place $cell [expr {$x + $device_x}] [expr {$y + $device_y}]
        }
    }

    # draw the substrate ring
    set ring_inner 0.4
    set ring_outer 1.4
    foreach {x1 y1 x2 y2} [list \
            [expr {$left - $ring_outer}] [expr {$bottom - $ring_outer}] [expr {$right + $ring_outer}] [expr {$bottom - $ring_inner}] \
            [expr {$left - $ring_outer}] [expr {$top + $ring_inner}] [expr {$right + $ring_outer}] [expr {$top + $ring_outer}] \
            [expr {$left - $ring_outer}] [expr {$bottom - $ring_outer}] [expr {$left - $ring_inner}] [expr {$top + $ring_outer}] \
            [expr {$right + $ring_inner}] [expr {$bottom - $ring_outer}] [expr {$right + $ring_outer}] [expr {$top + $ring_outer}]] {
        rect psd $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }

    # tie the dummies to the ring
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + $column * $pitch_x + $device_x}]
            set y [expr {$bottom + $row * $pitch_y + $device_y}]
            if {$row == 0} {
                rect metal1 [expr {$x - 0.4}] [expr {$bottom - 0.8}] [expr {$x + 0.4}] $y
            }
            if {$row == $rows - 1} {
                rect metal1 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$top + 0.8}]
            }
            if {$column == 0} {
                rect metal1 [expr {$left - 0.8}] [expr {$y - 0.4}] $x [expr {$y + 0.4}]
            }
            if {$column == $columns - 1} {
                rect metal1 $x [expr {$y - 0.4}] [expr {$right + 0.8}] [expr {$y + 0.4}]
            }
        }
    }

    # Draw the bus pairs below and above the ring. Each pair twists at the
    # centre, so that every A net on the left mirrors its B net on the right.
    set top_ring [expr {$top + $ring_outer}]
    set tail_y [dict create left {TAILA 3.1 TAILB 4.7} right {TAILA 4.7 TAILB 3.1}]
    set out_y [dict create \
        left [list OUTP [expr {$top_ring + 1.1}] OUTN [expr {$top_ring + 2.7}]] \
        right [list OUTP [expr {$top_ring + 2.7}] OUTN [expr {$top_ring + 1.1}]]]
    set bus_left [expr {$left + $pitch_x + $device_x - $collector_x - 0.6}]
    set bus_right [expr {2 * $centre_x - $bus_left}]
    twisted_pair 3.1 4.7 $bus_left $bus_right $centre_x 1.0
    twisted_pair [expr {$top_ring + 1.1}] [expr {$top_ring + 2.7}] $bus_left $bus_right $centre_x 1.0
    set tail_low 2.6
    set tail_high 5.2
    set out_low [expr {$top_ring + 0.6}]
    set out_high [expr {$top_ring + 3.2}]

    # run every column track over both rows of its bus pair
    set half [expr {$track_width / 2.0}]
    set first_y [expr {$bottom + $pitch_y + $device_y}]
    set last_y [expr {$bottom + ($rows - 2) * $pitch_y + $device_y}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$left + $column * $pitch_x + $device_x}]
        set side [expr {$x < $centre_x ? "left" : "right"}]
        foreach {net offset} [list OUTP -$collector_x OUTN $collector_x] {
            set xt [expr {$x + $offset}]
            rect metal3 [expr {$xt - $half}] [expr {$first_y + 0.6}] [expr {$xt + $half}] $out_high
            via via2 $xt [dict get $out_y $side $net]
        }
        foreach {net offset} [list TAILA -$emitter_x TAILB $emitter_x] {
            set xt [expr {$x + $offset}]
            rect metal3 [expr {$xt - $half}] $tail_low [expr {$xt + $half}] [expr {$last_y + 0.6}]
            via via2 $xt [dict get $tail_y $side $net]
        }
    }

    # Draw the base tracks. RFP and RFN twist at the centre and take turns
    # on the nearer track from row to row.
    set base_end $bus_right
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y0 [expr {$bottom + $row * $pitch_y + $device_y}]
        lassign $base_offsets near middle far
        set near_y [expr {$y0 - $near}]
        set next_y [expr {$y0 - $middle}]
        set lo_y [expr {$y0 - $far}]
        set first [expr {$row % 2 ? "RFP" : "RFN"}]
        set second [expr {$row % 2 ? "RFN" : "RFP"}]
        set track_y [dict create \
            left [list $first $near_y $second $next_y LO $lo_y] \
            right [list $first $next_y $second $near_y LO $lo_y]]
        twisted_pair $near_y $next_y $track_start $base_end $centre_x $base_width
        rect metal2 $track_start [expr {$lo_y - $base_width / 2.0}] $base_end [expr {$lo_y + $base_width / 2.0}]
        dict for {net yt} [dict get $track_y left] {
            via via2 [dict get $spine_x $net] $yt
        }
        for {set column 1} {$column < $columns - 1} {incr column} {
            set unit [lindex $map [expr {$row - 1}] [expr {$column - 1}]]
            set net [dict get {A_rf RFP B_rf RFN A_lo LO B_lo LO} $unit]
            set x [expr {$left + $column * $pitch_x + $device_x}]
            set side [expr {$x < $centre_x ? "left" : "right"}]
            set yt [dict get $track_y $side $net]
            rect metal1 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$y0 - 1.02}]
            via via1 $x $yt
        }
    }

    # draw the base spines
    set spine_bottom [expr {$bottom + $pitch_y + $device_y - [lindex $base_offsets end] - $base_width / 2.0}]
    set spine_top [expr {$bottom + ($rows - 2) * $pitch_y + $device_y - [lindex $base_offsets 0] + $base_width / 2.0}]
    dict for {net x} $spine_x {
        rect metal3 [expr {$x - $spine_width / 2.0}] $spine_bottom [expr {$x + $spine_width / 2.0}] $spine_top
    }

    # tie the shields to the ring above the spines
    set shield_y [expr {$top + ($ring_outer + $ring_inner) / 2.0}]
    set ring_x [expr {$left - ($ring_outer + $ring_inner) / 2.0}]
    foreach x $shield_x {
        rect metal3 [expr {$x - $shield_width / 2.0}] $spine_bottom [expr {$x + $shield_width / 2.0}] [expr {$shield_y + 0.3}]
    }
    rect metal3 [expr {[lindex $shield_x 0] - $shield_width / 2.0}] [expr {$shield_y - 0.3}] $ring_x [expr {$shield_y + 0.3}]
    via via2 $ring_x $shield_y
    via via1 $ring_x $shield_y

    # place the output pads on the top edge
    set pad_low [expr {$out_high + 0.6}]
    set pad_high [expr {$pad_low + 2.0}]
    set pad_a [expr {$left + 5 * $pitch_x}]
    set pad_b [expr {$left + 9 * $pitch_x}]
    foreach {net x side} [list OUTP $pad_a left OUTN $pad_b right] {
        rect metal3 [expr {$x - 0.25}] $out_low [expr {$x + 0.25}] $pad_low
        via via2 $x [dict get $out_y $side $net]
        pad $net [expr {$x - 1.0}] $pad_low [expr {$x + 1.0}] $pad_high
    }

    # place the tail and VSS pads on the bottom edge
    foreach {net x side} [list TAILA $pad_a left TAILB $pad_b right] {
        rect metal3 [expr {$x - 0.25}] 2.0 [expr {$x + 0.25}] $tail_high
        via via2 $x [dict get $tail_y $side $net]
        pad $net [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0
    }
    set ring_y [expr {$bottom - ($ring_outer + $ring_inner) / 2.0}]
    rect metal3 [expr {$centre_x - 0.25}] 2.0 [expr {$centre_x + 0.25}] $ring_y
    via via2 $centre_x $ring_y
    via via1 $centre_x $ring_y
    pad VSS [expr {$centre_x - 1.0}] 0 [expr {$centre_x + 1.0}] 2.0

    # Place the RFP and RFN pads symmetric about the middle of the rows. Both
    # stubs run on to the inner spine, so that they match in length.
    set middle_y [expr {$bottom + ($rows - 1) / 2.0 * $pitch_y + $device_y}]
    set stub_end [expr {max([dict get $spine_x RFP], [dict get $spine_x RFN]) + $spine_width / 2.0}]
    foreach {net y} [list RFP [expr {$middle_y + $pitch_y / 2.0}] RFN [expr {$middle_y - $pitch_y / 2.0}]] {
        pad $net 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
        via via2 1.0 $y
        rect metal2 0.8 [expr {$y - 0.3}] $stub_end [expr {$y + 0.3}]
        via via2 [dict get $spine_x $net] $y
    }

    # put the LO pad on the middle row's LO track
    set lo_row [expr {$rows / 2}]
    set lo_y [expr {$bottom + $lo_row * $pitch_y + $device_y - [lindex $base_offsets end]}]
    rect metal2 0.8 [expr {$lo_y - $base_width / 2.0}] $track_start [expr {$lo_y + $base_width / 2.0}]
    pad LO 0 [expr {$lo_y - 1.0}] 2.0 [expr {$lo_y + 1.0}]
    via via2 1.0 $lo_y

    # save the cell and write GDS
    select top cell
    puts "pairs: bounding box [box size]"
    save_cell pairs
    gds write build/layout/pairs.gds
    puts "pairs: wrote build/layout/pairs.gds"
}

pairs::draw
