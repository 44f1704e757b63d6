# Loads, bleed mirror and capacitors

source layout/common.tcl

# Stack vias from a metal5 or metal6 area down to metal3
proc loads_stack {from x1 y1 x2 y2} {
    set contacts {via3 via4}
    if {$from eq "metal6"} {lappend contacts via5}
    foreach layer {metal3 metal4 metal5} {layout_paint $layer $x1 $y1 $x2 $y2}
    foreach layer $contacts {
        layout_paint $layer [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    }
}

# Give the x of PMOS diffusion strip t and gate g (axis at x = 62)
proc loads_strip {t} {
    expr {62.0 - 31.74 + 1.38 * $t}
}
proc loads_gate {g} {
    expr {62.0 - 31.05 + 1.38 * $g}
}

# Give the net of PMOS diffusion strip t
# Drains pair up as S D S, so MB_P and MB_N alternate two fingers at a time
# about MB_D in the middle. The odd finger of each sits at the row end, and
# the outer strips and dummy gates share its drain net so that the dummies
# are shorted devices.
proc loads_strip_net {t} {
    if {$t <= 1} {return OUTP}
    if {$t >= 45} {return OUTN}
    if {$t == 23} {return IBP}
    if {$t % 2 == 0} {return VCC}
    if {($t < 23) == ($t % 4 == 1)} {return OUTP}
    return OUTN
}

# Give the centre of rsil column c (0 and 17 are dummies)
proc loads_column {c} {
    expr {62.0 + ($c - 8.5) * 2.5}
}

# Link two rsil segments at one end, stubs reaching to the heads
proc loads_link {layer a b y1 y2 head} {
    set xa [loads_column $a]
    set xb [loads_column $b]
    layout_paint $layer [expr {$xa - 0.3}] $y1 [expr {$xb + 0.3}] $y2
    foreach x [list $xa $xb] {
        if {$head > $y2} {
            layout_paint $layer [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $head
        } else {
            layout_paint $layer [expr {$x - 0.3}] $head [expr {$x + 0.3}] $y2
        }
    }
}

proc loads_build {} {
    # Build the devices
    # The 60 um CIF exceeds the generator's 30 um limit, so its check is skipped.
    puts "loads: building devices"
    layout_device loads_rsil rsil 1 w 1 l 18.25 bar 0 guard 0
    layout_device loads_pmos sg13_hv_pmos 1 w 5 l 1 nf 46 m 1 guard 0 viagate 0
    layout_device loads_cap_ccm cap_cmim 1 w 26 l 26
    layout_device loads_cap_cif cap_cmim 0 w 60 l 60

    cellname create loads
    load loads

    set axis 62.0
    set width 124.0

    # Place the bleed PMOS row, 46 fingers of 5 um
    set pmos_y 10.0
    layout_place loads_pmos [expr {$axis - 32.51}] [expr {$pmos_y - 3.12}]

    # Set the heights of the buses around the row
    set outp_low 3.5
    set outp_high 4.5
    set outn_low 5.5
    set outn_high 6.5
    set ibp_low 14.0
    set ibp_high 15.0
    set vcc_low 16.0
    set vcc_high 17.5
    set strip_top [expr {$pmos_y + 2.47}]
    set strip_bottom [expr {$pmos_y - 2.47}]
    set gate_low [expr {$pmos_y + 2.64}]
    set gate_high [expr {$pmos_y + 3.0}]

    # Route each diffusion strip on metal2 to its bus
    for {set t 0} {$t <= 46} {incr t} {
        set x [loads_strip $t]
        set x1 [expr {$x - 0.18}]
        set x2 [expr {$x + 0.18}]
        switch [loads_strip_net $t] {
            OUTP {
                layout_paint metal2 $x1 $outp_low $x2 $strip_bottom
                layout_paint via2 $x1 $outp_low $x2 $outp_high
            }
            OUTN {
                layout_paint metal2 $x1 $outn_low $x2 $strip_bottom
                layout_paint via2 $x1 $outn_low $x2 $outn_high
            }
            VCC {
                layout_paint metal2 $x1 $strip_top $x2 $vcc_high
                layout_paint via2 $x1 $vcc_low $x2 $vcc_high
            }
            IBP {
                layout_paint metal2 $x1 $strip_top $x2 $ibp_high
                layout_paint via1 $x1 $gate_low $x2 $gate_high
                layout_paint via2 $x1 $ibp_low $x2 $ibp_high
            }
        }
    }

    # Strap the 44 active gates
    layout_paint metal1 [expr {[loads_gate 1] - 0.48}] $gate_low [expr {[loads_gate 44] + 0.48}] $gate_high

    # Tie the dummy gates to their outer strips
    foreach {t g} {0 0 46 45} {
        set x [loads_strip $t]
        set xg [loads_gate $g]
        layout_paint metal1 [expr {$x - 0.15}] [expr {$pmos_y + 2.43}] [expr {$x + 0.15}] $gate_high
        layout_paint metal1 [expr {min($x, $xg) - 0.15}] $gate_low [expr {max($x, $xg) + 0.15}] $gate_high
        layout_paint metal1 [expr {$xg - 0.48}] $gate_low [expr {$xg + 0.48}] $gate_high
    }

    # Tap the n-well to VCC on both sides and under the row
    # The strip under the row keeps every finger within 20 um of a tap (LU.a).
    layout_paint nwell [expr {$axis - 36.0}] [expr {$pmos_y - 5.0}] [expr {$axis + 36.0}] [expr {$pmos_y + 3.12}]
    layout_paint hvnsd [expr {$axis - 35.0}] [expr {$pmos_y - 4.3}] [expr {$axis + 35.0}] [expr {$pmos_y - 3.5}]
    layout_paint hvnsc [expr {$axis - 34.8}] [expr {$pmos_y - 4.1}] [expr {$axis + 34.8}] [expr {$pmos_y - 3.7}]
    layout_paint metal1 [expr {$axis - 35.0}] [expr {$pmos_y - 4.3}] [expr {$axis + 35.0}] [expr {$pmos_y - 3.5}]
    foreach x [list [expr {$axis - 35.0}] [expr {$axis + 34.0}]] {
        layout_paint hvnsd $x [expr {$pmos_y - 4.3}] [expr {$x + 1.0}] [expr {$pmos_y + 2.5}]
        layout_paint hvnsc [expr {$x + 0.2}] [expr {$pmos_y - 3.7}] [expr {$x + 0.8}] [expr {$pmos_y + 2.3}]
        layout_paint metal1 $x [expr {$pmos_y - 4.3}] [expr {$x + 1.0}] [expr {$pmos_y + 2.5}]
        layout_paint via1 $x [expr {$pmos_y + 1.5}] [expr {$x + 1.0}] [expr {$pmos_y + 2.5}]
        layout_paint metal2 $x [expr {$pmos_y + 1.5}] [expr {$x + 1.0}] $vcc_high
        layout_paint via2 $x $vcc_low [expr {$x + 1.0}] $vcc_high
    }

    # Run the drain buses, the IBP line and the VCC bus
    set outp_x [expr {$axis - 38.0}]
    set outn_x [expr {$axis + 38.0}]
    layout_paint metal3 [expr {$outp_x - 1.0}] $outp_low [expr {[loads_strip 43] + 0.5}] $outp_high
    layout_paint via2 [expr {$outp_x - 1.0}] $outp_low [expr {$outp_x + 1.0}] $outp_high
    layout_paint metal3 [expr {[loads_strip 3] - 0.5}] $outn_low [expr {$outn_x + 1.0}] $outn_high
    layout_paint via2 [expr {$outn_x - 1.0}] $outn_low [expr {$outn_x + 1.0}] $outn_high
    layout_paint metal3 0.0 $ibp_low [expr {[loads_strip 23] + 0.5}] $ibp_high
    layout_paint metal3 [expr {$axis - 35.0}] $vcc_low [expr {$axis + 35.0}] $vcc_high

    # Place the rsil segments, RL_P on odd columns and RL_N on even ones
    set res_bottom 20.5
    for {set c 0} {$c < 18} {incr c} {
        layout_place loads_rsil [expr {[loads_column $c] - 0.5}] $res_bottom
    }
    set low_m1 [expr {$res_bottom + 0.255}]
    set low_m2 [expr {$res_bottom + 0.295}]
    set high_m1 [expr {$res_bottom + 18.695}]
    set high_m2 [expr {$res_bottom + 18.655}]

    # Link segments in series on metal1 and metal2 so that links can cross
    # RL_P and RL_N swap layers between top and bottom, which leaves them
    # one link apart in wiring resistance (about 0.2 ohm).
    foreach {a b} {3 5 7 9 11 13} {
        loads_link metal2 $a $b 18.3 18.9 $low_m2
    }
    foreach {a b} {4 6 8 10 12 14} {
        loads_link metal1 $a $b 19.3 19.9 $low_m1
    }
    foreach {a b} {1 3 5 7 9 11 13 15} {
        loads_link metal1 $a $b 40.1 40.7 $high_m1
    }
    foreach {a b} {2 4 6 8 10 12 14 16} {
        loads_link metal2 $a $b 41.1 41.7 $high_m2
    }

    # Connect the chain ends, OUTP at column 1, OUTN at 16, VCC at 2 and 15
    foreach {c x} [list 1 $outp_x 16 $outn_x] {
        set xc [loads_column $c]
        layout_paint metal2 [expr {$xc - 0.3}] 18.0 [expr {$xc + 0.3}] $low_m2
        layout_paint via2 [expr {$xc - 0.3}] 18.0 [expr {$xc + 0.3}] 19.4
        layout_paint metal3 [expr {min($xc, $x) - 1.0}] 18.0 [expr {max($xc, $x) + 1.0}] 19.4
        layout_paint via2 [expr {$x - 1.0}] 18.0 [expr {$x + 1.0}] 19.4
    }
    foreach c {2 15} {
        set xc [loads_column $c]
        layout_paint metal2 [expr {$xc - 0.3}] $vcc_low [expr {$xc + 0.3}] $low_m2
        layout_paint via2 [expr {$xc - 0.3}] $vcc_low [expr {$xc + 0.3}] $vcc_high
    }

    # Tie the substrate beside the array and the dummies to VSS
    set vss_low 42.4
    set vss_high 43.2
    foreach x [list [expr {$axis - 24.5}] [expr {$axis + 23.5}]] {
        layout_paint psd $x 19.5 [expr {$x + 1.0}] $vss_high
        layout_paint psc [expr {$x + 0.2}] 19.7 [expr {$x + 0.8}] [expr {$vss_high - 0.2}]
        layout_paint metal1 $x 19.5 [expr {$x + 1.0}] $vss_high
    }
    layout_paint metal1 [expr {$axis - 24.5}] $vss_low [expr {$axis + 24.5}] $vss_high
    set x0 [loads_column 0]
    set x17 [loads_column 17]
    layout_paint metal1 [expr {$axis - 24.5}] [expr {$res_bottom - 0.2}] [expr {$x0 + 0.48}] $low_m1
    layout_paint metal1 [expr {$x17 - 0.48}] [expr {$res_bottom - 0.2}] [expr {$axis + 24.5}] $low_m1
    foreach x [list $x0 $x17] {
        layout_paint metal1 [expr {$x - 0.3}] $high_m1 [expr {$x + 0.3}] $vss_high
    }

    # Place CCM_P, CIF and CCM_N with their bottoms aligned
    set cap_bottom 53.0
    layout_place loads_cap_ccm [expr {$axis - 60.8}] $cap_bottom
    layout_place loads_cap_ccm [expr {$axis + 33.6}] $cap_bottom
    layout_place loads_cap_cif [expr {$axis - 30.6}] $cap_bottom

    # Stack the bottom plates of CCM_P (OUTP), CCM_N and CIF (OUTN) down to metal3
    foreach x [list [expr {$axis - 45.0}] [expr {$axis + 41.0}] [expr {$axis + 20.0}]] {
        layout_paint metal5 $x 47.0 [expr {$x + 4.0}] $cap_bottom
        loads_stack metal5 $x 47.0 [expr {$x + 4.0}] 50.0
    }

    # Stack the top plate of CIF (OUTP) down through TopVia1
    set x [expr {$axis - 24.0}]
    layout_paint metal6 $x 47.0 [expr {$x + 4.0}] [expr {$cap_bottom + 1.5}]
    loads_stack metal6 $x 47.0 [expr {$x + 4.0}] 50.0

    # Run OUTP and OUTN on metal2 from the pads to the capacitor stacks
    layout_paint metal3 [expr {$axis - 45.0}] 47.0 [expr {$axis - 20.0}] 50.0
    layout_paint metal3 [expr {$axis + 20.0}] 47.0 [expr {$axis + 45.0}] 50.0
    foreach x [list $outp_x $outn_x] {
        layout_paint metal2 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] 50.0
        layout_paint via2 [expr {$x - 1.0}] 0.2 [expr {$x + 1.0}] 1.8
        layout_paint via2 [expr {$x - 1.0}] 47.5 [expr {$x + 1.0}] 49.5
    }

    # Take the top plates of CCM_P and CCM_N up to the VCC bar
    # VCC comes in at the top and feeds the row below through a 4 um line
    # down the axis, under CIF.
    set top_low 115.5
    set top_high 117.5
    foreach x [list [expr {$axis - 49.2}] [expr {$axis + 45.2}]] {
        layout_paint metal6 $x [expr {$cap_bottom + 26.0}] [expr {$x + 4.0}] $top_high
        loads_stack metal6 $x [expr {$top_low - 0.5}] [expr {$x + 4.0}] $top_high
    }
    layout_paint metal3 0.0 $top_low $width $top_high
    layout_paint metal3 [expr {$axis - 2.0}] $vcc_low [expr {$axis + 2.0}] $top_high

    # Draw the pads
    layout_pad OUTP [expr {$outp_x - 1.0}] 0.0 [expr {$outp_x + 1.0}] 2.0
    layout_pad OUTN [expr {$outn_x - 1.0}] 0.0 [expr {$outn_x + 1.0}] 2.0
    layout_pad IBP 0.0 [expr {$ibp_low - 0.5}] 2.0 [expr {$ibp_high + 0.5}]
    layout_paint via1 [expr {$axis - 24.5}] $vss_low [expr {$axis - 23.5}] $vss_high
    layout_paint via2 [expr {$axis - 24.5}] $vss_low [expr {$axis - 23.5}] $vss_high
    layout_paint metal3 0.0 $vss_low [expr {$axis - 23.5}] $vss_high
    layout_pad VSS 0.0 [expr {$vss_low - 0.6}] 2.0 [expr {$vss_high + 0.6}]
    layout_pad VCC [expr {$axis - 1.5}] $top_low [expr {$axis + 1.5}] [expr {$top_high + 1.0}]

    # Save every cell and write the GDS
    layout_save loads {loads_rsil loads_pmos loads_cap_ccm loads_cap_cif loads}
}

layout_in_microns loads_build
