# Trim DAC layout

# paint a rectangle given in um
proc trim_dac_rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# place via1 and via2 cuts at x y, where a stack gets a wider metal2 pad for its area
proc trim_dac_via {levels x y {pad2 0.3}} {
    foreach level $levels {
        foreach layer [lrange {metal1 metal2 metal3} [expr {$level - 1}] $level] {
            set h 0.15
            if {$layer eq "metal2"} {set h [expr {$pad2 / 2.0}]}
            trim_dac_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        trim_dac_rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# label a metal3 pad as a port
proc trim_dac_pad {name x0 y0 x1 y1} {
    trim_dac_rect metal3 $x0 $y0 $x1 $y1
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name FreeSans 0.5um 0 0 0 c metal3
    port make
}

# draw a pair of inverters (TRIM to TB, TB to TT) with its taps and rails
proc trim_dac_inverters {x y} {
    set cell {
        ndiff 0 0 1.50 0.50
        pdiff 0 1.50 1.50 2.50
        poly 0.34 -0.52 0.47 2.68
        poly 0.04 -0.52 0.47 -0.22
        poly 0.85 -0.18 0.98 2.68
        poly 0.68 0.85 0.98 1.15
        polycont 0.11 -0.45 0.27 -0.29
        polycont 0.75 0.92 0.91 1.08
        ndiffc 0.07 0.07 0.23 0.43
        ndiffc 0.58 0.07 0.74 0.43
        ndiffc 1.23 0.07 1.39 0.43
        pdiffc 0.07 1.57 0.23 2.43
        pdiffc 0.58 1.57 0.74 2.43
        pdiffc 1.23 1.57 1.39 2.43
        metal1 0.02 0.07 0.28 2.43
        metal1 0.02 0.87 0.96 1.13
        metal1 0.06 -0.50 0.32 -0.24
        metal1 0.53 -1.05 0.79 0.43
        metal1 0.53 1.57 0.79 3.25
        metal1 1.18 0.07 1.44 2.43
        psubdiff -0.30 -1.05 1.80 -0.70
        psubdiffcont -0.23 -0.98 1.73 -0.77
        nwell -0.60 1.19 2.10 3.49
        nsubdiff -0.30 2.90 1.80 3.25
        nsubdiffcont -0.23 2.97 1.73 3.18
    }
    foreach {layer x0 y0 x1 y1} $cell {
        trim_dac_rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    }
}

# draw one sink unit (w 7 l 4), or a dummy with every terminal on VSS
proc trim_dac_unit {x0 y0 kind} {
    trim_dac_rect hvndiff $x0 $y0 [expr {$x0 + 4.68}] [expr {$y0 + 7.0}]
    trim_dac_rect hvndiffc [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x0 + 0.23}] [expr {$y0 + 6.93}]
    trim_dac_rect hvndiffc [expr {$x0 + 4.45}] [expr {$y0 + 0.07}] [expr {$x0 + 4.61}] [expr {$y0 + 6.93}]
    trim_dac_rect metal1 [expr {$x0 + 0.02}] [expr {$y0 - 0.78}] [expr {$x0 + 0.28}] [expr {$y0 + 6.93}]
    if {$kind eq "D"} {
        trim_dac_rect poly [expr {$x0 + 0.34}] [expr {$y0 - 0.37}] [expr {$x0 + 4.34}] [expr {$y0 + 7.18}]
        trim_dac_rect polycont [expr {$x0 + 0.41}] [expr {$y0 - 0.30}] [expr {$x0 + 4.27}] [expr {$y0 - 0.14}]
        trim_dac_rect metal1 [expr {$x0 + 0.02}] [expr {$y0 - 0.78}] [expr {$x0 + 4.66}] [expr {$y0 - 0.115}]
        trim_dac_rect metal1 [expr {$x0 + 4.40}] [expr {$y0 - 0.78}] [expr {$x0 + 4.66}] [expr {$y0 + 6.93}]
        return
    }
    trim_dac_rect poly [expr {$x0 + 0.34}] [expr {$y0 - 0.18}] [expr {$x0 + 4.34}] [expr {$y0 + 7.37}]
    trim_dac_rect polycont [expr {$x0 + 0.41}] [expr {$y0 + 7.14}] [expr {$x0 + 4.27}] [expr {$y0 + 7.30}]
    if {$kind eq "M"} {
        trim_dac_rect metal1 [expr {$x0 + 4.40}] [expr {$y0 + 0.07}] [expr {$x0 + 4.66}] [expr {$y0 + 7.40}]
    } else {
        trim_dac_rect metal1 [expr {$x0 + 4.40}] [expr {$y0 + 0.07}] [expr {$x0 + 4.66}] [expr {$y0 + 6.93}]
        trim_dac_via 1 [expr {$x0 + 4.53}] [expr {$y0 + 0.75 + 1.1 * $kind}]
    }
}

# list stripes and gates of one diffusion strip starting on OUTP
proc trim_dac_strip {x0 cells} {
    set stripes [list [list [expr {$x0 + 0.07}] P]]
    set gates {}
    set term P
    set index 0
    foreach bit $cells {
        if {$term eq "P"} {
            set order {TT TB}
            set other N
        } else {
            set order {TB TT}
            set other P
        }
        foreach kind $order {
            lappend gates [list [expr {$x0 + 0.34 + $index * 0.83}] $bit $kind]
            incr index
        }
        lappend stripes [list [expr {$x0 + 0.90 + ($index - 2) * 0.83}] $bit]
        lappend stripes [list [expr {$x0 + 0.90 + ($index - 1) * 0.83}] $other]
        set term $other
    }
    return [list $stripes $gates [expr {$x0 + 0.68 + $index * 0.45 + ($index - 1) * 0.38}]]
}

# draw the whole block in the cell trim_dac
proc trim_dac_draw {} {
    # create the top cell
    cellname create trim_dac
    load trim_dac

    # map the unit array, top row first (bit number, M for the master, D for a dummy)
    # Every bit and the master are placed symmetrically about the centre cell, and
    # the master's odd ninth unit is balanced by a triangle (-4,0) (2,3) (2,-3).
    # Dummy columns close both ends of every row.
    set array_map {
        {4 5 2 D 3 5 5 M 4 5 5}
        {5 5 1 3 4 4 M 5 M 4 5}
        {4 2 5 4 5 D 5 5 5 3 M}
        {3 M 5 5 4 0 4 5 5 D 3}
        {M 3 5 5 5 D 5 4 5 2 4}
        {5 4 M 5 M 4 4 3 1 5 5}
        {5 5 4 D 5 5 3 M 2 5 4}
    }
    set ax 3.0
    set ay 3.5
    set pitch_x 5.0
    set pitch_y 8.5
    set rows 7
    set columns 13
    set array_right [expr {$ax + ($columns - 1) * $pitch_x + 4.68}]
    set vgn_strap {1.0 1.6}
    set vss_strap {68.2 68.8}

    # draw the unit rows with their taps and rails
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$ay + $row * $pitch_y}]
        set line [lindex $array_map [expr {$rows - 1 - $row}]]
        for {set column 0} {$column < $columns} {incr column} {
            set x0 [expr {$ax + $column * $pitch_x}]
            if {$column == 0 || $column == $columns - 1} {
                set kind D
            } else {
                set kind [lindex $line [expr {$column - 1}]]
            }
            trim_dac_unit $x0 $y0 $kind
        }
        trim_dac_rect hvpsubdiff [expr {$ax - 0.5}] [expr {$y0 - 0.80}] [expr {$array_right + 0.5}] [expr {$y0 - 0.50}]
        trim_dac_rect hvpsubdiffcont [expr {$ax - 0.43}] [expr {$y0 - 0.73}] [expr {$array_right + 0.43}] [expr {$y0 - 0.57}]

        # double both rails on metal2 to keep their drops well under 0.1 mV
        foreach layer {metal1 metal2} {
            trim_dac_rect $layer 2.15 [expr {$y0 - 0.78}] 69.6 [expr {$y0 - 0.52}]
            trim_dac_rect $layer [lindex $vgn_strap 0] [expr {$y0 + 7.115}] [expr {$ax + 59.68}] [expr {$y0 + 7.40}]
        }
        for {set column 0} {$column < $columns} {incr column} {
            set xm [expr {$ax + $column * $pitch_x + 2.5}]
            trim_dac_via 1 $xm [expr {$y0 - 0.65}]
            if {$column > 0 && $column < $columns - 1} {
                trim_dac_via 1 $xm [expr {$y0 + 7.26}]
            }
        }

        # ground both ends of the source rail
        trim_dac_via 1 [expr {[lindex $vss_strap 0] + 0.3}] [expr {$y0 - 0.65}]
        trim_dac_via {1 2} 2.3 [expr {$y0 - 0.65}]
        trim_dac_via 1 [expr {[lindex $vgn_strap 0] + 0.3}] [expr {$y0 + 7.26}]
    }

    # Feed ground from a pad at the middle of the bottom edge up wide straps on
    # both sides, so that the rows see equal drops at their two ends.
    trim_dac_rect metal3 0.3 0.2 2.45 [expr {$ay + ($rows - 1) * $pitch_y - 0.5}]
    trim_dac_rect metal3 0.3 0.2 69.6 2.2
    trim_dac_rect metal3 68.2 0.2 69.6 60.0
    trim_dac_rect metal2 68.2 0.2 69.6 62.0
    trim_dac_rect via2 68.35 0.35 69.45 59.85
    set array_top [expr {$ay + ($rows - 1) * $pitch_y + 7.40}]
    trim_dac_rect metal2 [lindex $vgn_strap 0] [expr {$ay + 7.0}] [lindex $vgn_strap 1] [expr {$array_top + 0.3}]

    # lay out the switch strip
    # Bits 5 to 1 share one diffusion in which OUTP and OUTN stripes alternate, and
    # bit 0 (half width) sits on its own island at the right end.
    set sx 6.5
    set sy 62.5
    set st [expr {$sy + 3.5}]
    set track_outp [expr {$sy + 2.025}]
    set track_ds [expr {$sy + 2.575}]
    set track_outn [expr {$sy + 3.125}]
    set strip_cells {}
    foreach bit {5 4 3 2 1} {
        for {set i 0} {$i < (1 << ($bit - 1))} {incr i} {
            lappend strip_cells $bit
        }
    }

    set main [trim_dac_strip $sx $strip_cells]
    set island_x [expr {[lindex $main 2] + 0.6}]
    set island [trim_dac_strip $island_x {0}]
    set all_gates [concat [lindex $main 1] [lindex $island 1]]

    # draw both strips
    foreach {strip bottom} [list $main $sy $island [expr {$st - 1.75}]] {
        lassign $strip stripes gates right
        trim_dac_rect hvndiff [expr {[lindex $stripes 0 0] - 0.07}] $bottom $right $st
        foreach stripe $stripes {
            lassign $stripe x net
            trim_dac_rect hvndiffc $x [expr {$bottom + 0.12}] [expr {$x + 0.16}] [expr {$st - 0.12}]
            trim_dac_rect metal1 [expr {$x - 0.05}] [expr {$bottom + 0.12}] [expr {$x + 0.21}] [expr {$st - 0.12}]
            switch $net {
                P {set yv $track_outp}
                N {set yv $track_outn}
                default {set yv $track_ds}
            }
            trim_dac_via 1 [expr {$x + 0.08}] $yv
        }
        foreach gate $gates {
            lassign $gate x bit kind
            if {$kind eq "TB"} {
                trim_dac_rect poly $x [expr {$bottom - 0.18}] [expr {$x + 0.45}] [expr {$st + 0.37}]
                trim_dac_rect polycont [expr {$x + 0.07}] [expr {$st + 0.14}] [expr {$x + 0.38}] [expr {$st + 0.30}]
            } else {
                trim_dac_rect poly $x [expr {$bottom - 0.18}] [expr {$x + 0.45}] [expr {$st + 0.88}]
                trim_dac_rect polycont [expr {$x + 0.07}] [expr {$st + 0.65}] [expr {$x + 0.38}] [expr {$st + 0.81}]
            }
        }
    }

    # run the output tracks to the left edge
    trim_dac_rect metal2 3.6 [expr {$track_outp - 0.15}] [expr {$island_x + 2.0}] [expr {$track_outp + 0.15}]
    trim_dac_rect metal2 2.6 [expr {$track_outn - 0.15}] [expr {$island_x + 2.0}] [expr {$track_outn + 0.15}]

    # wire each bit's gate bars and drain track
    set column_x 63.0
    set column_y 69.5
    for {set bit 0} {$bit < 6} {incr bit} {
        set tb {}
        set tt {}
        set xs {}
        foreach gate $all_gates {
            lassign $gate x b kind
            if {$b != $bit} continue
            lappend xs $x
            if {$kind eq "TB"} {lappend tb $x} else {lappend tt $x}
        }
        set tb [lsort -real $tb]
        set tt [lsort -real $tt]
        set xs [lsort -real $xs]
        trim_dac_rect metal1 [lindex $tb 0] [expr {$st + 0.115}] [expr {[lindex $tb end] + 0.45}] [expr {$st + 0.335}]
        trim_dac_rect metal1 [lindex $tt 0] [expr {$st + 0.625}] [expr {[lindex $tt end] + 0.45}] [expr {$st + 0.845}]
        trim_dac_rect metal2 [lindex $xs 0] [expr {$track_ds - 0.15}] [expr {[lindex $xs end] + 0.45}] [expr {$track_ds + 0.15}]

        # drop the drain line on a gate that is clear of the array's drain vias
        set x_ds ""
        foreach x $xs {
            set xc [expr {$x + 0.225}]
            set phase [expr {fmod($xc - $ax, $pitch_x)}]
            if {$phase > 0.6 && $phase < 3.9} {
                set x_ds $xc
                break
            }
        }
        if {$x_ds eq ""} {error "trim_dac: no drop for bit $bit"}
        trim_dac_via 2 $x_ds $track_ds
        set y_low ""
        for {set row 0} {$row < $rows} {incr row} {
            set line [lindex $array_map [expr {$rows - 1 - $row}]]
            set left $x_ds
            set right $x_ds
            set found 0
            for {set column 1} {$column < $columns - 1} {incr column} {
                if {[lindex $line [expr {$column - 1}]] ne $bit} continue
                set xd [expr {$ax + $column * $pitch_x + 4.53}]
                set left [expr {min($left, $xd)}]
                set right [expr {max($right, $xd)}]
                set found 1
            }
            if {!$found} continue
            set yt [expr {$ay + $row * $pitch_y + 0.75 + 1.1 * $bit}]
            if {$y_low eq ""} {set y_low $yt}
            trim_dac_rect metal2 [expr {min($left - 0.15, $x_ds - 0.45)}] [expr {$yt - 0.15}] [expr {max($right + 0.15, $x_ds + 0.45)}] [expr {$yt + 0.15}]
            trim_dac_via 2 $x_ds $yt
        }
        trim_dac_rect metal3 [expr {$x_ds - 0.15}] [expr {$y_low - 0.15}] [expr {$x_ds + 0.15}] [expr {$track_ds + 0.15}]

        # add the bit's inverters with their output and input lines
        set y [expr {$column_y + 5.0 * $bit}]
        trim_dac_inverters $column_x $y
        set x_tb [expr {[lindex $tb end] + 0.225}]
        set x_tt [expr {[lindex $tt end] + 0.225}]
        trim_dac_via {1 2} $x_tb [expr {$st + 0.225}] 0.4
        trim_dac_via {1 2} $x_tt [expr {$st + 0.735}] 0.4
        trim_dac_via 1 [expr {$column_x + 0.15}] [expr {$y + 0.25}]
        trim_dac_via 1 [expr {$column_x + 1.31}] [expr {$y + 2.10}]
        trim_dac_via 2 $x_tb [expr {$y + 0.25}]
        trim_dac_via 2 $x_tt [expr {$y + 2.10}]
        trim_dac_rect metal2 [expr {$x_tb - 0.15}] [expr {$y + 0.10}] [expr {$column_x + 0.30}] [expr {$y + 0.40}]
        trim_dac_rect metal2 [expr {$x_tt - 0.15}] [expr {$y + 1.95}] [expr {$column_x + 1.46}] [expr {$y + 2.25}]
        trim_dac_rect metal3 [expr {$x_tb - 0.15}] [expr {$st + 0.075}] [expr {$x_tb + 0.15}] [expr {$y + 0.40}]
        trim_dac_rect metal3 [expr {$x_tt - 0.15}] [expr {$st + 0.585}] [expr {$x_tt + 0.15}] [expr {$y + 2.25}]
        trim_dac_via 1 [expr {$column_x + 0.19}] [expr {$y - 0.36}]
        trim_dac_rect metal2 [expr {$column_x - 0.55}] [expr {$y - 0.51}] [expr {$column_x + 0.34}] [expr {$y - 0.21}]
        trim_dac_via 2 [expr {$column_x - 0.35}] [expr {$y - 0.36}]
        trim_dac_rect metal3 [expr {$column_x - 0.5}] [expr {$y - 0.51}] 70.0 [expr {$y - 0.21}]
        trim_dac_pad TRIM$bit 69.8 [expr {$y - 1.51}] 71.8 [expr {$y + 0.79}]

        # tie the inverter rails to the straps
        trim_dac_rect metal1 [expr {$column_x - 0.3}] [expr {$y - 1.05}] [lindex $vss_strap 1] [expr {$y - 0.70}]
        trim_dac_rect metal1 [expr {$column_x - 0.3}] [expr {$y + 2.90}] 67.5 [expr {$y + 3.25}]
        trim_dac_via 1 [expr {[lindex $vss_strap 0] + 0.3}] [expr {$y - 0.875}]
        trim_dac_via 1 67.2 [expr {$y + 3.075}]
    }

    # add the supply straps and their pads
    set column_top [expr {$column_y + 25.0}]
    trim_dac_rect metal2 {*}[list [lindex $vss_strap 0] 0.5 [lindex $vss_strap 1] [expr {$column_top - 0.6}]]
    trim_dac_pad VSS 33.3 0 37.3 2.4
    trim_dac_rect metal2 66.9 64.5 67.5 [expr {$column_top + 3.25}]
    trim_dac_via 2 67.2 65.2
    trim_dac_rect metal3 66.9 64.0 69.8 66.4
    trim_dac_pad VDIG 69.8 64.0 71.8 66.4

    # draw the turn-around pair MP_D and MP_O as two 8 um fingers each
    set px 6.5
    set py 71.0
    trim_dac_rect nwell [expr {$px - 0.82}] [expr {$py - 0.62}] [expr {$px + 18.64}] [expr {$py + 9.47}]
    trim_dac_rect hvpdiff $px $py [expr {$px + 17.82}] [expr {$py + 8.0}]
    foreach gx {0.34 4.72 9.10 13.48} {
        set x [expr {$px + $gx}]
        trim_dac_rect poly $x [expr {$py - 0.37}] [expr {$x + 4.0}] [expr {$py + 8.18}]
        trim_dac_rect polycont [expr {$x + 0.07}] [expr {$py - 0.30}] [expr {$x + 3.93}] [expr {$py - 0.14}]
    }
    trim_dac_rect metal1 [expr {$px + 0.34}] [expr {$py - 0.325}] [expr {$px + 17.48}] [expr {$py - 0.115}]
    foreach {cx net} {0.07 VCC 4.45 IBD 8.83 VCC 13.21 VGN 17.59 VCC} {
        set x [expr {$px + $cx}]
        trim_dac_rect hvpdiffc $x [expr {$py + 0.12}] [expr {$x + 0.16}] [expr {$py + 7.88}]
        switch $net {
            VCC {trim_dac_rect metal1 [expr {$x - 0.05}] [expr {$py + 0.12}] [expr {$x + 0.21}] [expr {$py + 8.85}]}
            IBD {trim_dac_rect metal1 [expr {$x - 0.05}] [expr {$py - 0.325}] [expr {$x + 0.21}] [expr {$py + 7.88}]}
            VGN {trim_dac_rect metal1 [expr {$x - 0.05}] [expr {$py + 0.12}] [expr {$x + 0.21}] [expr {$py + 7.88}]}
        }
    }
    trim_dac_rect hvnsubdiff [expr {$px - 0.2}] [expr {$py + 8.5}] [expr {$px + 18.02}] [expr {$py + 8.85}]
    trim_dac_rect hvnsubdiffcont [expr {$px - 0.13}] [expr {$py + 8.57}] [expr {$px + 17.95}] [expr {$py + 8.78}]
    trim_dac_rect metal1 [expr {$px - 0.2}] [expr {$py + 8.5}] [expr {$px + 18.02}] [expr {$py + 8.85}]

    # route VGN from MP_O down to the array's gate strap
    trim_dac_via 1 [expr {$px + 13.29}] [expr {$py + 1.0}]
    trim_dac_rect metal2 [expr {$px + 13.14}] 68.9 [expr {$px + 13.44}] [expr {$py + 1.15}]
    trim_dac_rect metal2 4.8 68.9 [expr {$px + 13.44}] 69.3
    trim_dac_via 2 5.1 69.1
    trim_dac_rect metal3 4.95 61.45 5.25 69.25
    trim_dac_via 2 5.1 61.6
    trim_dac_rect metal2 [lindex $vgn_strap 0] 61.45 5.25 61.75

    # route IBD to the right edge and VCC to the top edge
    trim_dac_via 1 [expr {$px + 0.6}] [expr {$py - 0.22}]
    trim_dac_rect metal2 [expr {$px + 0.45}] [expr {$py - 0.37}] [expr {$px + 0.75}] 99.4
    trim_dac_rect metal2 [expr {$px + 0.45}] 99.0 71.8 99.4
    trim_dac_via 2 70.8 99.2
    trim_dac_pad IBD 69.8 98.0 71.8 100.4
    trim_dac_via {1 2} [expr {$px + 3.0}] [expr {$py + 8.675}] 0.4
    trim_dac_rect metal3 [expr {$px + 2.85}] [expr {$py + 8.5}] [expr {$px + 3.15}] 101.0
    trim_dac_pad VCC [expr {$px + 2.0}] 100.6 [expr {$px + 4.0}] 103.0

    # route the outputs up the left edge
    trim_dac_via 2 2.9 $track_outn
    trim_dac_rect metal3 2.6 [expr {$track_outn - 0.15}] 3.2 89.0
    trim_dac_pad OUTN 0 88.0 3.2 90.5
    trim_dac_via 2 3.9 $track_outp
    trim_dac_rect metal3 3.6 [expr {$track_outp - 0.15}] 4.2 94.0
    trim_dac_pad OUTP 0 93.0 4.2 95.5
}

puts "trim_dac: drawing"
trim_dac_draw

# save the cell and write its GDS
load trim_dac
cellname filepath trim_dac build/layout
save
gds write build/layout/trim_dac.gds
puts "trim_dac: wrote build/layout/trim_dac.gds"
