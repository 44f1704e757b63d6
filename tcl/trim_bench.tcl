# Priham production trim bench

set tran_step 20p
set tran_stop 100n
set tran_start 80.33n
set short_stop 65.57n
set short_start 49.18n
set lsb_guess 2.6e-3
set held_nodes {xdut.outp xdut.outn}
set top_level spice/priham.spice
set fixture benches/trim_fixture.spice
set direction lowers
set search_vcc 2.7
set search_temp 27
set check_vcc {2.5 2.7 2.9}
set check_temp {-20 27 85}
set simulator ngspice

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir measure.tcl]
source [file join $script_dir trim.tcl]

proc fail {message} {
    puts stderr "trim bench: $message"
    exit 1
}

# Read options
# A testbench can point the bench at its own top level and fixture.
foreach {option value} $argv {
    switch -- $option {
        -top       { set top_level $value }
        -fixture   { set fixture $value }
        -step      { set tran_step $value }
        -stop      { set tran_stop $value }
        -start     { set tran_start $value }
        -short     { lassign [split $value ,] short_start short_stop }
        -held      { set held_nodes [split $value ,] }
        -direction { set direction $value }
        default    { fail "unknown option $option (known: -top -fixture -step -stop -start -short -held -direction)" }
    }
}
if {[llength $argv] % 2} {
    fail "options come in pairs"
}

# Check the environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work_dir [file normalize $env(SIGNOFF_DIR)]

# Refuse blanks in the work folder, because wrdata takes its file name unquoted
if {[regexp {\s} $work_dir]} {
    fail "the work folder $work_dir contains a blank"
}
file mkdir $work_dir
set includes {}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top_level] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    lappend includes [file normalize $path]
}
if {![file readable $fixture]} {
    fail "cannot read $fixture"
}
set fixture [file normalize $fixture]
if {[auto_execok $simulator] eq ""} {
    fail "$simulator is not installed"
}

# Convert an ngspice time such as 150n to seconds
proc seconds {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)s?$} $text -> mantissa unit]} {
        set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
        return [expr {$mantissa * $factor}]
    }
    fail "cannot read the time $text"
}
foreach {first last} [list $tran_start $tran_stop $short_start $short_stop] {
    if {[seconds $first] >= [seconds $last]} {
        fail "the saved window $first to $last is empty"
    }
}

# Start a point from the last state at the same supply and temperature
# Each point is a fresh ngspice process with the same header, so it draws the
# same mismatch sample from the header's seed. The first point runs from the
# operating point with the LO off and settles for tran_start; turning the LO on
# moves the differential output (c0 falls from 1), and that step settles with
# the IF pole. Later points hold OUTP and OUTN at the last settled values
# (shifted by the expected DAC step, or by the supply change) through .ic, so
# they need only the short window.
proc initial_state {vcc temp code} {
    global states lsb_guess direction
    set sign [expr {$direction eq "lowers" ? -1.0 : 1.0}]
    if {[dict exists $states "$vcc $temp"]} {
        lassign [dict get $states "$vcc $temp"] last_code outp outn
        set step [expr {$sign * $lsb_guess * ($code - $last_code)}]
        return [list [expr {$outp + $step / 2}] [expr {$outn - $step / 2}]]
    }
    if {[dict size $states] > 0} {
        lassign [lindex [dict keys $states] 0] last_vcc
        lassign [lindex [dict values $states] 0] last_code outp outn
        set step [expr {$sign * $lsb_guess * ($code - $last_code)}]
        set shift [expr {$vcc - $last_vcc}]
        return [list [expr {$outp + $shift + $step / 2}] [expr {$outn + $shift - $step / 2}]]
    }
    return {}
}

# Write, run and measure one deck
proc simulate {vcc temp code} {
    global work_dir includes fixture tran_step tran_stop tran_start short_stop short_start simulator states held_nodes
    set name [format "trim_c%02d_v%s_t%s" $code $vcc $temp]
    set deck [file join $work_dir $name.sp]
    set data [file join $work_dir $name.txt]
    set log [file join $work_dir $name.log]

    set start $tran_start
    set stop $tran_stop
    set held [initial_state $vcc $temp $code]
    set lines [list "* Priham trim point, code $code, $vcc V, $temp C"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines ".param trim_code=$code vcc_v=$vcc" ".include \"$fixture\""
    if {[llength $held]} {
        lassign $held outp outn
        lassign $held_nodes node_p node_n
        lappend lines [format ".ic v(%s)=%.6f v(%s)=%.6f" $node_p $outp $node_n $outn]
        set start $short_start
        set stop $short_stop
    }
    lappend lines ".control" "set num_threads=1" "option temp=$temp" "save v(ifp) v(ifn) v([lindex $held_nodes 0]) v([lindex $held_nodes 1])" \
        "tran $tran_step $stop $start" "wrdata $data v(ifp)-v(ifn) v([lindex $held_nodes 0]) v([lindex $held_nodes 1])" "quit" ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    # Remove the old output so that a failed run cannot be read as this one
    file delete -force $data
    measure::run_ngspice $simulator $deck $log $name

    set rows [measure::read_wrdata $data]
    set times {}
    set values {}
    foreach row $rows {
        if {[llength $row] != 6} {
            error "$name: $data has [llength $row] columns, expected 6"
        }
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }
    set last [lindex $times end]
    if {$last < [seconds $stop] * (1.0 - 1e-6)} {
        error "$name: waveform ends at $last s, before $stop"
    }
    dict set states "$vcc $temp" [list $code [lindex $rows end 3] [lindex $rows end 5]]
    return [measure::offset $times $values]
}

# Measure one code during the search
proc search_point {code} {
    global search_vcc search_temp lsb_guess first_point
    set offset [simulate $search_vcc $search_temp $code]

    # learn the step size from the first two codes
    if {![info exists first_point]} {
        set first_point [list $code $offset]
    } elseif {[lindex $first_point 0] != $code} {
        lassign $first_point first_code first_offset
        set slope [expr {abs(($offset - $first_offset) / ($code - $first_code))}]
        set lsb_guess [expr {min(max($slope, 0.5e-3), 3e-3)}]
        unset first_point
        set first_point [list $code $offset]
    }
    puts [format "  code %2d at %s V, %s C: %+.3f mV" $code $search_vcc $search_temp [expr {1e3 * $offset}]]
    flush stdout
    return $offset
}

# Settled states by supply and temperature
set states [dict create]

# Report the run
puts "trim bench: corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unset"}],\
 seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}],\
 tran $tran_step to $tran_stop averaged from $tran_start, work folder $work_dir"
foreach {name value} [list SIGNOFF_VDD $search_vcc SIGNOFF_TEMP $search_temp] {
    if {[info exists env($name)] && $env($name) ne "" && $env($name) != $value} {
        puts "note: $name is $env($name), but the search runs at $search_vcc V and $search_temp C"
    }
}

# Search the code
puts "searching TRIM\[5:0\] at $search_vcc V, $search_temp C (higher code $direction the offset)"
flush stdout
if {[catch {trim::search search_point $direction} result]} {
    fail $result
}
set code [dict get $result code]
set untrimmed [dict get $result untrimmed]
puts [format "chosen code %d (%s), %+.3f mV" $code [format %06b $code] [expr {1e3 * [dict get $result offset]}]]
if {$code == 0 || $code == 63} {
    puts "note: the code is at the end of its range, so the offset may be beyond the trim range"
}

# Check the code over supply and temperature
# The search already simulated the chosen code at the search point, with the same deck.
puts "checking code $code over supply and temperature"
set worst 0.0
foreach vcc $check_vcc {
    foreach temp $check_temp {
        if {$vcc == $search_vcc && $temp == $search_temp} {
            set offset [dict get $result offset]
        } elseif {[catch {simulate $vcc $temp $code} offset]} {
            fail $offset
        }
        puts [format "  %s V, %s C: %+.3f mV" $vcc $temp [expr {1e3 * $offset}]]
        flush stdout
        set worst [expr {max($worst, abs($offset))}]
    }
}

puts [format "offset_before_mv = %.4f" [expr {1e3 * abs($untrimmed)}]]
puts [format "offset_after_mv = %.4f" [expr {1e3 * $worst}]]
puts "trim_code = $code"
