# Tail current sources

source layout/common.tcl

# Give the centre of resistor column c (0 and 13 are dummies)
proc tails_column {c} {
    expr {47.0 + ($c - 6.5) * 6.5}
}

proc tails_build {} {
    set axis 47.0
    set width 94.0

    # Build the npn13G2 from the kit's PCell
    set npn_gds build/layout/devices/tails_npn.gds
    file mkdir build/layout/devices
    puts "tails: building npn13G2 Nx=10"
    puts [exec $::env(PYTHON_EXE) layout/pcells.py $npn_gds tails_npn npn13G2 Nx=10 2>@1]
    gds readonly true
    gds read $npn_gds

    # Build one 18 um rsil segment, four per resistor
    layout_device tails_rsil rsil 1 w 5 l 18 bar 0 guard 0

    # Find the npn13G2 origin within its bounding box
    load tails_npn
    select top cell
    set npn_dx [expr {-[lindex [box values] 0]}]
    set npn_dy [expr {-[lindex [box values] 1]}]

    cellname create tails
    load tails

    # Place two rows of 14 segments, A B A over B A B like the transistors
    # Each resistor is a serpentine of four adjacent segments, so all six
    # have the same joins. Columns 0 and 13 are dummies. Each row lists its
    # bottom and the emitter and VSS end columns of its three resistors.
    set rows {
        upper 29.5 {1 4 5 8 12 9}
        lower  3.5 {1 4 8 5 12 9}
    }
    foreach {row bottom ends} $rows {
        for {set c 0} {$c < 14} {incr c} {
            layout_place tails_rsil [expr {[tails_column $c] - 2.5}] $bottom
        }
        set head_low_top($row) [expr {$bottom + 0.255}]
        set head_high($row) [expr {$bottom + 18.445}]
        set head_high_top($row) [expr {$bottom + 18.655}]
        set head_m2_high($row) [expr {$bottom + 18.405}]

        # Join the segments of each resistor, a-b and c-d below, b-c above
        for {set u 0} {$u < 3} {incr u} {
            set a [expr {4 * $u + 1}]
            foreach {p q side} [list $a [expr {$a + 1}] low [expr {$a + 2}] [expr {$a + 3}] low \
                                     [expr {$a + 1}] [expr {$a + 2}] high] {
                set x1 [expr {[tails_column $p] - 2.48}]
                set x2 [expr {[tails_column $q] + 2.48}]
                if {$side eq "low"} {
                    layout_paint metal1 $x1 [expr {$bottom - 1.5}] $x2 $head_low_top($row)
                } else {
                    layout_paint metal1 $x1 $head_high($row) $x2 [expr {$head_high_top($row) + 1.0}]
                }
            }
        }
        set emitter_ends($row) {}
        set vss_ends($row) {0 13}
        foreach {emitter vss} $ends {
            lappend emitter_ends($row) $emitter
            lappend vss_ends($row) $vss
        }
    }

    # Run a VSS bar above each row, fed from the axis by a wide trunk
    # The trunk width balances its drop against the longer emitter lines
    # of the lower row, leaving the A and B paths about 0.1 mV apart.
    set bars {lower 23.8 26.8 upper 49.8 52.8}
    foreach {row low high} $bars {
        layout_paint metal1 0.5 $low [expr {$width - 0.5}] $high
        layout_paint psd 3.0 [expr {$low + 0.2}] [expr {$width - 3.0}] [expr {$high - 0.2}]
        layout_paint psc 3.2 [expr {$low + 0.4}] [expr {$width - 3.2}] [expr {$high - 0.4}]
        foreach c $vss_ends($row) {
            set x [tails_column $c]
            layout_paint metal1 [expr {$x - 1.0}] $head_high($row) [expr {$x + 1.0}] $low
        }
        layout_paint via1 [expr {$axis - 3.8}] [expr {$low + 0.2}] [expr {$axis + 3.8}] [expr {$high - 0.2}]
        layout_paint via2 [expr {$axis - 3.8}] [expr {$low + 0.2}] [expr {$axis + 3.8}] [expr {$high - 0.2}]
    }
    layout_paint metal3 [expr {$axis - 4.0}] 0.0 [expr {$axis + 4.0}] 52.8

    # Tie the dummy ends and the lower row's low dummy heads to side straps
    set strap_low 2.0
    layout_paint metal1 0.0 $strap_low 1.5 52.8
    layout_paint metal1 [expr {$width - 1.5}] $strap_low $width 52.8
    set x0 [tails_column 0]
    set x13 [tails_column 13]
    layout_paint metal1 0.0 $strap_low [expr {$x0 + 2.48}] $head_low_top(lower)
    layout_paint metal1 [expr {$x13 - 2.48}] $strap_low $width $head_low_top(lower)
    foreach x [list $x0 $x13] {
        layout_paint metal1 [expr {$x - 1.0}] 26.8 [expr {$x + 1.0}] $head_low_top(upper)
    }

    # Lift the emitter ends on metal2 across the bar to a via2
    # The lower row's outer ends step in by one column on metal3, clear of
    # the upper row's emitter vias.
    foreach {row via_low} {lower 27.2 upper 53.2} {
        foreach c $emitter_ends($row) {
            set x [tails_column $c]
            layout_paint metal2 [expr {$x - 1.0}] $head_m2_high($row) [expr {$x + 1.0}] [expr {$via_low + 1.0}]
            layout_paint via2 [expr {$x - 1.0}] $via_low [expr {$x + 1.0}] [expr {$via_low + 1.0}]
        }
    }
    foreach {from to} {1 2 12 11 8 8} {
        set x1 [tails_column $from]
        set x2 [tails_column $to]
        layout_paint metal3 [expr {min($x1, $x2) - 1.0}] 27.2 [expr {max($x1, $x2) + 1.0}] 28.7
        layout_paint metal3 [expr {$x2 - 1.0}] 27.2 [expr {$x2 + 1.0}] 56.5
    }

    # Tie the substrate beside the transistor rows
    set row_low 63.0
    set row_high 74.5
    foreach x [list 2.5 [expr {$width - 3.5}]] {
        layout_paint psd $x 50.0 [expr {$x + 1.0}] [expr {$row_high + 3.0}]
        layout_paint psc [expr {$x + 0.2}] 53.0 [expr {$x + 0.8}] [expr {$row_high + 2.8}]
        layout_paint metal1 $x 49.8 [expr {$x + 1.0}] [expr {$row_high + 3.0}]
    }

    # Place the transistors, A B A over B A B
    # Each row: name, row, device centre, emitter line, collector line and
    # the resistor column it feeds, x relative to the axis. The y origin is
    # the PCell's emitter centre line.
    set devices {
        QA0 1 -25 -33.0  -27.0  1
        QB0 1   0  -8.0   -3.0  5
        QA1 1  25  33.0   27.0 12
        QB1 2 -25 -29.25 -24.0  2
        QA2 2   0   8.0    3.0  8
        QB2 2  25  29.25  24.0 11
    }
    set jog_low 55.0
    set jog_high 56.5
    foreach {name row column emitter_x collector_x target} $devices {
        set y [expr {$row == 1 ? $row_high : $row_low}]
        set x [expr {$axis + $column - 8.325}]
        layout_place tails_npn [expr {$x - $npn_dx}] [expr {$y - $npn_dy}]

        # Drop the base to the VBN bus under the row
        set bx [expr {$axis + $column}]
        layout_paint metal1 [expr {$bx - 0.5}] [expr {$y - 4.8}] [expr {$bx + 0.5}] [expr {$y - 1.02}]
        layout_paint via1 [expr {$bx - 0.5}] [expr {$y - 4.7}] [expr {$bx + 0.5}] [expr {$y - 4.0}]

        # Lift the collector to a via stack above the device
        set cx [expr {$axis + $collector_x}]
        layout_paint metal1 [expr {$cx - 0.5}] [expr {$y + 1.02}] [expr {$cx + 0.5}] [expr {$y + 4.6}]
        layout_paint via1 [expr {$cx - 0.5}] [expr {$y + 4.1}] [expr {$cx + 0.5}] [expr {$y + 4.6}]
        layout_paint via2 [expr {$cx - 0.5}] [expr {$y + 4.1}] [expr {$cx + 0.5}] [expr {$y + 4.6}]
        set collector($name) $cx

        # Bring the emitter down to its resistor column, jogging over
        set ex [expr {$axis + $emitter_x}]
        set tx [tails_column $target]
        layout_paint via2 [expr {$ex - 1.0}] [expr {$y - 0.5}] [expr {$ex + 1.0}] [expr {$y + 0.5}]
        layout_paint metal3 [expr {$ex - 1.0}] $jog_low [expr {$ex + 1.0}] [expr {$y + 0.5}]
        layout_paint metal3 [expr {min($ex, $tx) - 1.0}] $jog_low [expr {max($ex, $tx) + 1.0}] $jog_high
        if {$row == 1} {
            layout_paint metal3 [expr {$tx - 1.0}] 53.2 [expr {$tx + 1.0}] $jog_high
        }
    }

    # Run the VBN buses under both rows and join them on the left
    foreach y [list $row_low $row_high] {
        layout_paint metal2 0.0 [expr {$y - 4.8}] [expr {$axis + 34.0}] [expr {$y - 3.9}]
    }
    layout_paint metal2 7.5 [expr {$row_low - 4.8}] 8.5 [expr {$row_high - 3.9}]

    # Take the collector lines up to the TAILA and TAILB buses
    set taila_low [expr {$row_high + 5.4}]
    set tailb_low [expr {$row_high + 7.4}]
    set pad_low [expr {$row_high + 9.5}]
    set top [expr {$row_high + 11.5}]
    foreach {name bus} {QA0 a QA1 a QA2 a QB0 b QB1 b QB2 b} {
        set x $collector($name)
        set row_y [expr {$name in {QA0 QB0 QA1} ? $row_high : $row_low}]
        set bus_low [expr {$bus eq "a" ? $taila_low : $tailb_low}]
        layout_paint metal3 [expr {$x - 0.5}] [expr {$row_y + 4.1}] [expr {$x + 0.5}] [expr {$bus_low + 1.5}]
        layout_paint via2 [expr {$x - 0.5}] $bus_low [expr {$x + 0.5}] [expr {$bus_low + 1.5}]
    }
    layout_paint metal2 [expr {$axis - 27.5}] $taila_low [expr {$axis + 27.5}] [expr {$taila_low + 1.5}]
    layout_paint metal2 [expr {$axis - 24.5}] $tailb_low [expr {$axis + 24.5}] [expr {$tailb_low + 1.5}]

    # Draw the TAILA and TAILB pads on the top edge
    layout_paint metal3 [expr {$axis - 11.0}] $taila_low [expr {$axis - 9.0}] $top
    layout_paint via2 [expr {$axis - 11.0}] $taila_low [expr {$axis - 9.0}] [expr {$taila_low + 1.5}]
    layout_paint metal3 [expr {$axis + 9.0}] $tailb_low [expr {$axis + 11.0}] $top
    layout_paint via2 [expr {$axis + 9.0}] $tailb_low [expr {$axis + 11.0}] [expr {$tailb_low + 1.5}]
    layout_pad TAILA [expr {$axis - 11.0}] $pad_low [expr {$axis - 9.0}] $top
    layout_pad TAILB [expr {$axis + 9.0}] $pad_low [expr {$axis + 11.0}] $top

    # Draw the VBN pad on the left edge and the VSS pad on the bottom edge
    set vbn_y [expr {$row_low - 4.35}]
    layout_paint via2 0.2 [expr {$row_low - 4.8}] 1.8 [expr {$row_low - 3.9}]
    layout_pad VBN 0.0 [expr {$vbn_y - 1.0}] 2.0 [expr {$vbn_y + 1.0}]
    layout_pad VSS [expr {$axis - 3.0}] 0.0 [expr {$axis + 3.0}] 2.0

    # Save every cell and write the GDS
    layout_save tails {tails_rsil tails_npn_pcell tails_npn tails}
}

layout_in_microns tails_build
