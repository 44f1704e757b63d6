# Mixer core layout

# read the blocks as drawn by their own scripts
# Each block is drawn in a Magic session of its own and read back here
# unchanged, because the generated resistors lose their EXTBlock layer when
# they are written out one level further down.
gds readonly true
foreach block {pairs tails loads trim_dac} {
    gds read build/layout/$block.gds
}

namespace eval core {
    # block origins, the pair array's lower-left corner at 0 0
    # The tails and loads sit on the array's vertical axis (x = 56.5), and
    # the DAC's OUTP and OUTN pads line up with the output tracks.
    variable origin {pairs {0 0} tails {9.5 -92} loads {-5.5 97} trim_dac {121 -1}}

    # output tracks between the array and the loads
    variable outn_y 88.25
    variable outp_y 93.25

    # rails and port edges
    variable vss_y -97
    variable vss_x -10
    variable vcc_y 218
    variable left_edge -20
    variable right_edge 198
    variable width 1.0
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a wire of the given width along a list of points, corners squared.
proc core::wire {layer points} {
    variable width
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Place a via cut with landings on the metals either side.
proc core::via {cut x y} {
    set layers {via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach layer [dict get $layers $cut] {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Give a block's pad centre in the core's frame.
proc core::at {block x y} {
    variable origin
    lassign [dict get $origin $block] x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Label a port on a 2 x 2 um metal3 pad of the core cell.
proc core::pin {name x y} {
    rect metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    box values [format %.3fum [expr {$x - 1.0}]] [format %.3fum [expr {$y - 1.0}]] \
        [format %.3fum [expr {$x + 1.0}]] [format %.3fum [expr {$y + 1.0}]]
    label $name center metal3
    port make
}

proc core::draw {} {
    variable origin
    variable outn_y
    variable outp_y
    variable vss_y
    variable vss_x
    variable vcc_y
    variable left_edge
    variable right_edge

    # open a clean core cell
    load core -silent
    select clear
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # place the blocks by their origins
    dict for {block place} $origin {
        lassign $place x y
        box values 0 0 0 0
        getcell $block child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }

    # join the tails to the pairs' emitters
    lassign [at pairs 43.1 1.0] xa ya
    lassign [at tails 37.0 85.0] xt yt
    set ymid [expr {($ya + $yt) / 2.0}]
    wire metal3 [list $xa $ya $xa $ymid $xt $ymid $xt $yt]
    lassign [at pairs 69.9 1.0] xb yb
    lassign [at tails 57.0 85.0] xt yt
    wire metal3 [list $xb $yb $xb $ymid $xt $ymid $xt $yt]

    # join the outputs to the loads, OUTN on the lower track
    lassign [at pairs 69.9 84.4] xn yn
    lassign [at loads 100.0 1.0] xl yl
    lassign [at trim_dac 1.6 89.25] xd yd
    wire metal3 [list $xn $yn $xn $outn_y $xl $outn_y $xl $yl]
    wire metal3 [list $xl $outn_y $xd $yd]
    lassign [at pairs 43.1 84.4] xp yp
    lassign [at loads 24.0 1.0] xl yl
    wire metal3 [list $xp $yp $xp $outp_y $xl $outp_y $xl $yl]

    # take OUTP to the DAC on metal4 over the OUTN tracks
    lassign [at trim_dac 2.1 94.25] xd yd
    via via3 $xp $outp_y
    wire metal4 [list $xp $outp_y $xd $yd]
    via via3 $xd $yd

    # tie the array's VSS straight down to the tails' VSS pad on metal4
    lassign [at pairs 56.5 1.0] xs ys
    lassign [at tails 47.0 1.0] xt yt
    via via3 $xs $ys
    wire metal4 [list $xs $ys $xt $yt]
    via via3 $xt $yt

    # run the VSS rail under the tails to the loads and the DAC
    wire metal3 [list $xt $yt $xt $vss_y]
    lassign [at trim_dac 35.3 1.2] xd yd
    wire metal3 [list $vss_x $vss_y $xd $vss_y $xd $yd]
    lassign [at loads 1.0 42.8] xl yl
    wire metal3 [list $xl $yl $vss_x $yl]
    via via3 $vss_x $yl
    wire metal4 [list $vss_x $yl $vss_x $vss_y]
    via via3 $vss_x $vss_y
    pin VSS $xt [expr {$vss_y - 1.5}]
    wire metal3 [list $xt $vss_y $xt [expr {$vss_y - 1.5}]]

    # run VCC over the loads to the DAC
    lassign [at loads 62.0 117.0] xl yl
    lassign [at trim_dac 9.5 101.8] xd yd
    wire metal3 [list $xl $yl $xl $vcc_y $xd $vcc_y $xd $yd]
    pin VCC $xl [expr {$vcc_y + 1.5}]
    wire metal3 [list $xl $vcc_y $xl [expr {$vcc_y + 1.5}]]

    # bring the left-edge pins out to the core's edge
    foreach {name block x y} {LO pairs 1.0 41.38 RFP pairs 1.0 45.98 RFN pairs 1.0 38.87
                              IBP loads 1.0 14.5 VBN tails 1.0 58.65} {
        lassign [at $block $x $y] xb yb
        wire metal3 [list $xb $yb $left_edge $yb]
        pin $name $left_edge $yb
    }

    # label the outputs on their tracks at the left end of each
    lassign [at loads 24.0 1.0] xl yl
    pin OUTP [expr {$xl - 2.0}] $outp_y
    wire metal3 [list $xl $outp_y [expr {$xl - 2.0}] $outp_y]
    lassign [at pairs 69.9 84.4] xn yn
    pin OUTN [expr {$xn - 2.0}] $outn_y
    wire metal3 [list $xn $outn_y [expr {$xn - 2.0}] $outn_y]

    # bring the DAC's right-edge pins out to the core's edge
    foreach {name y} {IBD 99.2 VDIG 65.2 TRIM5 94.14 TRIM4 89.14 TRIM3 84.14 TRIM2 79.14 TRIM1 74.14 TRIM0 69.14} {
        lassign [at trim_dac 70.8 $y] xd yd
        wire metal3 [list $xd $yd $right_edge $yd]
        pin $name $right_edge $yd
    }

    # save the cell and write GDS
    select top cell
    puts "core: bounding box [box size]"
    cellname filepath core build/layout
    save
    gds write build/layout/core.gds
    puts "core: wrote build/layout/core.gds"
}

core::draw
