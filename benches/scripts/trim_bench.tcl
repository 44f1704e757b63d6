# Priham production trim bench

set tran_step 20p
set lo_period [expr {1.0 / 1.22e9}]
# LO periods of each kind of run (a run from the operating point, the first
# code step, a later code step, a supply step), and the length of each of
# the three blocks at its end whose means are extrapolated to the settled
# offset (measure::settled_offset)
set run_periods {cold 92 first_step 50 step 15 supply 30 temperature 72}
set block_periods {cold 10 first_step 10 step 5 supply 10 temperature 10}
set step_ratio 1.019
set free_nodes {{^xdut\.xlo\.(m2|n1top|n2top|q2)$} {^t[0-5]$} {^trim[0-5]$} {\.xdac_t[tb][0-5]$}}
set top_level spice/priham.spice
set fixture benches/trim_fixture.spice
set direction lowers
set search_vcc 2.7
set search_temp 27
set check_vcc {2.5 2.7 2.9}
set check_temp {-20 27 85}
set simulator ngspice

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. .. lib measure.tcl]
source [file join $script_dir .. .. trim trim.tcl]

proc fail {message} {
    puts stderr "trim bench: $message"
    exit 1
}

# A list of five numbers, one for each kind of run
proc kinds_of {value} {
    set numbers [split $value ,]
    if {[llength $numbers] != 5} {
        fail "give five numbers, for a run from the operating point, the first code step, a code step, a supply step and a temperature step, not $value"
    }
    return [dict create cold [lindex $numbers 0] first_step [lindex $numbers 1] step [lindex $numbers 2] \
        supply [lindex $numbers 3] temperature [lindex $numbers 4]]
}

# Read options
# A testbench can point the bench at its own top level and fixture.
foreach {option value} $argv {
    switch -- $option {
        -top       { set top_level $value }
        -fixture   { set fixture $value }
        -step      { set tran_step $value }
        -periods   { set run_periods [kinds_of $value] }
        -blocks    { set block_periods [kinds_of $value] }
        -free      { set free_nodes [split $value ,] }
        -direction { set direction $value }
        default    { fail "unknown option $option (known: -top -fixture -step -periods -blocks -free -direction)" }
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
# Every run ends on a whole LO period, so that a later point restarts at the
# LO's zero phase, and holds its three blocks
dict for {kind periods} $run_periods {
    set block [dict get $block_periods $kind]
    if {![string is integer -strict $periods] || ![string is integer -strict $block] || $block < 1 \
            || $periods < 3 * $block} {
        fail "a $kind run of $periods LO periods has no room for three blocks of $block"
    }
}

# Node lists of the state
# A point after the first starts with every node held by .ic at a settled state
# (see restart_values). Nodes between resistors alone have no matrix diagonal
# under KLU, so .ic cannot hold them, and the trim inputs take their new levels
# from the operating point.
proc state_node {name} {
    global free_nodes
    if {[string first # $name] >= 0} {
        return 0
    }
    foreach pattern $free_nodes {
        if {[regexp -- $pattern $name]} {
            return 0
        }
    }
    return 1
}

# Write the common part of a deck
proc deck_head {title vcc code} {
    global includes fixture
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines ".param trim_code=$code vcc_v=$vcc" ".include \"$fixture\""
    return $lines
}

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Run one deck and refuse a silently dropped .ic
proc run_deck {deck log name} {
    global simulator
    set text [measure::run_ngspice $simulator $deck $log $name]
    if {[string match "*KLU mode cannot create a new element*" $text]} {
        error "$name: a node held by .ic has no matrix diagonal under KLU (add it to free_nodes, see $log)"
    }
    return $text
}

# Read the first and the last line of a wrdata file with vector names
proc read_ends {path} {
    if {![file exists $path]} {
        error "missing simulator output: $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set lines [split $text "\n"]
    if {[llength $lines] < 2} {
        error "$path holds no values"
    }
    return [list [regexp -all -inline {\S+} [lindex $lines 0]] [regexp -all -inline {\S+} [lindex $lines end]]]
}

# Solve the operating point of a point with the LO off
# Returns a dict of node voltages.
proc operating_point {vcc temp code} {
    global work_dir
    set name [format "trim_c%02d_v%s_t%s_op" $code $vcc $temp]
    set deck [file join $work_dir $name.sp]
    set data [file join $work_dir $name.txt]
    set lines [deck_head "Priham trim operating point, code $code, $vcc V, $temp C" $vcc $code]
    lappend lines ".control" "set num_threads=1" "option temp=$temp" "op" "set wr_vecnames" "set wr_singlescale" \
        "wrdata $data all" "quit" ".endc" ".end"
    write_deck $deck $lines
    file delete -force $data
    run_deck $deck [file join $work_dir $name.log] $name

    # Skip the scale column
    lassign [read_ends $data] names values
    if {[llength $names] != [llength $values] || [llength $names] < 2} {
        error "$name: $data has [llength $names] names and [llength $values] values"
    }
    set voltages [dict create]
    foreach node [lrange $names 1 end] value [lrange $values 1 end] {
        if {[state_node $node]} {
            dict set voltages $node [measure::number $value " for $node in $data"]
        }
    }
    return $voltages
}

# Pick the settled point that a new point starts from
# A code step starts from the last code at the same supply and temperature, a
# supply step from the same code at the search supply and the same
# temperature, and a new temperature from the same code at the search supply
# and temperature. The first point runs from the operating point. Returns the
# kind of step and the settled record, or nothing.
proc reference_point {vcc temp code} {
    global last_points points search_vcc search_temp
    if {[dict exists $last_points "$vcc $temp"]} {
        return [list code [dict get $last_points "$vcc $temp"]]
    }
    if {[dict exists $points "$search_vcc $temp $code"]} {
        return [list supply [dict get $points "$search_vcc $temp $code"]]
    }
    if {[dict exists $points "$search_vcc $search_temp $code"]} {
        return [list temperature [dict get $points "$search_vcc $search_temp $code"]]
    }
    return {}
}

# Initial node voltages from a settled point
# The settled state is shifted by the change of the LO-off operating point.
# The LO changes the DAC's step at the outputs (about 2 % at tt), and the IF
# pole settles an error at the outputs with about 15 ns, so a code step scales
# the shift by the ratio of the settled to the operating-point step, learnt
# from the last code step.
proc restart_values {reference operating scale} {
    set values [dict create]
    set settled [dict get $reference state]
    set old [dict get $reference operating]
    dict for {node value} $operating {
        if {[dict exists $settled $node] && [dict exists $old $node]} {
            dict set values $node [expr {[dict get $settled $node] + $scale * ($value - [dict get $old $node])}]
        }
    }
    return $values
}

# Differential output of an operating point
proc operating_offset {operating} {
    return [expr {[dict get $operating ifp] - [dict get $operating ifn]}]
}

# Write, run and measure one point
proc simulate {vcc temp code} {
    global work_dir tran_step last_points points lo_period run_periods block_periods step_ratio
    set name [format "trim_c%02d_v%s_t%s" $code $vcc $temp]
    set deck [file join $work_dir $name.sp]
    set data [file join $work_dir $name.txt]
    set state_file [file join $work_dir ${name}_state.txt]
    set log [file join $work_dir $name.log]

    set operating [operating_point $vcc $temp $code]
    set nodes [dict keys $operating]
    set lines [deck_head "Priham trim point, code $code, $vcc V, $temp C" $vcc $code]

    # Choose the kind of run: from the operating point, or restarted
    set kind cold
    set reference [reference_point $vcc $temp $code]
    if {[llength $reference]} {
        lassign $reference step settled
        if {$step eq "code"} {
            set scale $step_ratio
            set kind [expr {[info exists ::ratio_learnt] ? "step" : "first_step"}]
        } else {
            set scale 1.0
            set kind $step
        }
        set held [restart_values $settled $operating $scale]
        set fields {}
        dict for {node value} $held {
            lappend fields [format "v(%s)=%.9g" $node $value]
        }
        lappend lines ".ic [join $fields { }]"
    }
    set periods [dict get $run_periods $kind]
    set block [dict get $block_periods $kind]
    set stop [format %.10g [expr {$periods * $lo_period}]]
    # save from two time steps before the first block, so that it starts on a sample
    set start [format %.10g [expr {max(0.0, ($periods - 3 * $block) * $lo_period - 2 * [seconds $tran_step])}]]

    # Save the output and the state at the end
    set saved {}
    foreach node $nodes {
        lappend saved "v($node)"
    }
    lappend lines ".control" "set num_threads=1" "option temp=$temp" "save v(ifp) v(ifn) [join $saved { }]" \
        "tran $tran_step $stop $start" "wrdata $data v(ifp)-v(ifn)" "set wr_vecnames" "set wr_singlescale" \
        "wrdata $state_file [join $saved { }]" "quit" ".endc" ".end"
    write_deck $deck $lines

    # Remove the old output so that a failed run cannot be read as this one
    file delete -force $data $state_file
    run_deck $deck $log $name

    set rows [measure::read_wrdata $data]
    set times {}
    set values {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "$name: $data has [llength $row] columns, expected 2"
        }
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }
    set last [lindex $times end]
    if {$last < [seconds $stop] * (1.0 - 1e-6)} {
        error "$name: waveform ends at $last s, before $stop"
    }
    set settling [measure::settled_offset $times $values $block $lo_period]
    set offset [dict get $settling estimate]
    puts [format "    %s run of %d periods: blocks of %d periods %s mV, ratio %.3f, %s %+.4f mV" $kind $periods $block \
        [join [lmap value [dict get $settling blocks] {format %+.4f [expr {1e3 * $value}]}] ", "] \
        [dict get $settling ratio] [dict get $settling kind] [expr {1e3 * $offset}]]

    # Keep the last state alone, to keep the run folder small
    lassign [read_ends $state_file] names final
    if {[llength $final] != [llength $nodes] + 1} {
        error "$name: $state_file has [llength $final] columns, expected [expr {[llength $nodes] + 1}]"
    }
    if {abs([lindex $final 0] - $last) > 1e-15} {
        error "$name: the state ends at [lindex $final 0] s, the waveform at $last s"
    }
    set state [dict create]
    foreach node $nodes value [lrange $final 1 end] {
        dict set state $node [measure::number $value " for $node in $state_file"]
    }
    write_deck $state_file [list [join $names " "] [join $final " "]]

    # Learn the step ratio from a code step
    if {[llength $reference] && $step eq "code" && $code != [dict get $settled code]} {
        set operating_step [expr {[operating_offset $operating] - [operating_offset [dict get $settled operating]]}]
        if {abs($operating_step) > 0} {
            set ratio [expr {($offset - [dict get $settled offset]) / $operating_step}]
            set step_ratio [expr {min(max($ratio, 0.8), 1.2)}]
            set ::ratio_learnt 1
        }
    }

    set record [dict create code $code state $state operating $operating offset $offset]
    dict set last_points "$vcc $temp" $record
    dict set points "$vcc $temp $code" $record
    return $offset
}

# Measure one code during the search
proc search_point {code} {
    global search_vcc search_temp
    set offset [simulate $search_vcc $search_temp $code]
    puts [format "  code %2d at %s V, %s C: %+.3f mV" $code $search_vcc $search_temp [expr {1e3 * $offset}]]
    flush stdout
    return $offset
}

# Settled states, the last by supply and temperature and every one by code
set last_points [dict create]
set points [dict create]

# Report the run
puts "trim bench: corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unset"}],\
 seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}],\
 tran step $tran_step, work folder $work_dir"
puts "runs of [join [lmap kind {cold first_step step supply temperature} {dict get $run_periods $kind}] /] LO periods\
 (from the operating point, first code step, code step, supply step, temperature step), each judged by three\
 blocks of [join [lmap kind {cold first_step step supply temperature} {dict get $block_periods $kind}] /] periods at its end"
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
# The search already simulated the chosen code at the search point. The
# checks run each temperature from its search supply, so that the other
# supplies start from a settled state, and print in the usual order.
puts "checking code $code over supply and temperature"
set checked [dict create "$search_vcc $search_temp" [dict get $result offset]]
foreach temp [concat [list $search_temp] $check_temp] {
    foreach vcc [concat [list $search_vcc] $check_vcc] {
        if {[dict exists $checked "$vcc $temp"] || $vcc ni $check_vcc || $temp ni $check_temp} {
            continue
        }
        if {[catch {simulate $vcc $temp $code} offset]} {
            fail $offset
        }
        dict set checked "$vcc $temp" $offset
    }
}
set worst 0.0
foreach vcc $check_vcc {
    foreach temp $check_temp {
        set offset [dict get $checked "$vcc $temp"]
        puts [format "  %s V, %s C: %+.3f mV" $vcc $temp [expr {1e3 * $offset}]]
        set worst [expr {max($worst, abs($offset))}]
    }
}
flush stdout

puts [format "offset_before_mv = %.4f" [expr {1e3 * abs($untrimmed)}]]
puts [format "offset_after_mv = %.4f" [expr {1e3 * $worst}]]
puts "trim_code = $code"
