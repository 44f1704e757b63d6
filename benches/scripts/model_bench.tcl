# Priham model bench

set mode ""
set area_steps {}
set top_level spice/priham.spice
set fixture benches/fixture.spice
set osdi build/model/priham.osdi
set transistor_deck benches/model/iip2_circuit.spice
set charge model/charge.csv
set simulator ngspice
set lo_hz 1.22e9
set harmonics 9

# transistor records: conversion record for the gain, a short one for the drive
set gain_record {10p 0.3u 0.1u}
set drive_record {10p 35n 28n}
set drive_periods 8

# model records: settle 0.1 us, then one coherent microsecond
# The model steps at most 4 ps, and its record is resampled at 100 ps, where
# no product of the LO and the tones aliases onto 1, 5 or 6 MHz.
set model_step 4p
set model_sample 100p
set model_settle 0.1e-6
set model_stop 1.1e-6
set gain_tone_v 0.894e-3
set iip2_tone_v 20e-3

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. .. lib measure.tcl]
source [file join $script_dir .. .. lib extract.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# Read options
foreach {option value} $argv {
    switch -- $option {
        -mode    { set mode $value }
        -top     { set top_level $value }
        -fixture { set fixture $value }
        -osdi    { set osdi $value }
        -transistors { set transistor_deck $value }
        -area    { set area_steps $value }
        -charge  { set charge $value }
        default  { fail "unknown option $option (known: -mode -top -fixture -osdi -transistors -area -charge)" }
    }
}
if {[llength $argv] % 2} {
    fail "options come in pairs"
}
if {$mode ni {gain iip2 error}} {
    fail "-mode must be gain, iip2 or error"
}

# Area steps on the circuit's HBTs, for runs with a known device step
# -area "xdut.xcore.x419 1.1" sets that instance's area factor by alter in
# every deck of the circuit, before its first analysis.
set area_alters {}
if {[llength $area_steps] % 2} {
    fail "-area takes instance paths and area factors in pairs"
}
foreach {path area} $area_steps {
    if {![string is double -strict $area] || $area <= 0} {
        fail "-area: $area is not a positive area factor for $path"
    }
    lappend area_alters [format "alter @q.%s.qnpn13g2\[area\] = %s" [string tolower $path] $area]
}

# Check the environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set temp [measure::number $env(SIGNOFF_TEMP) " in SIGNOFF_TEMP"]
set vdd [measure::number $env(SIGNOFF_VDD) " in SIGNOFF_VDD"]
set work_dir [file normalize $env(SIGNOFF_DIR)]
if {[regexp {\s} $work_dir]} {
    fail "the work folder $work_dir contains a blank"
}
file mkdir $work_dir
set includes {}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    lappend includes [file normalize $path]
}
# -charge off leaves the charge term out, for the runs that measure it
foreach name {top_level fixture osdi transistor_deck charge} {
    if {$name eq "charge" && $charge eq "off"} {
        continue
    }
    if {![file readable [set $name]]} {
        fail "cannot read [set $name]"
    }
    set $name [file normalize [set $name]]
}
# The charge record must come from this circuit
if {$charge ne "off"} {
    if {[catch {
        set channel [open $charge r]
        set charge_text [read $channel]
        close $channel
        set channel [open [lindex $includes 1] r]
        set netlist_print [read $channel]
        close $channel
        set channel [open $top_level r]
        set top_print [read $channel]
        close $channel
        set circuit_print [extract::circuit_print $netlist_print $top_print]
        set record_print [extract::charge_circuit $charge_text]
    } message]} {
        fail "charge record: $message"
    }
    # A record of another circuit is used as it is, so that a planted fault's
    # copy keeps the design's coefficients; the own row charge_record_current
    # judges this figure on the design itself.
    set charge_matches [expr {$record_print eq $circuit_print}]
    if {!$charge_matches} {
        puts "charge record: $charge was measured on another circuit (print $record_print) than this run's (print $circuit_print); make charge measures it again"
    }
}
if {[auto_execok $simulator] eq ""} {
    fail "$simulator is not installed"
}

# Find the pair devices, whose collector currents give the pairs' current
set channel [open [lindex $includes 1]]
set netlist_text [read $channel]
close $channel
set pair_devices(a) [extract::pair_devices $netlist_text core taila]
set pair_devices(b) [extract::pair_devices $netlist_text core tailb]
set tail_devices [extract::tail_devices $netlist_text core]

# Print every pair and tail device's drawn area after each deck's first
# analysis, because the kit draws mismatch instance by instance in netlist
# order and a deck with another instance list would simulate another part.
set drawn_paths [lmap device [concat $pair_devices(a) $pair_devices(b) $tail_devices] {string cat xdut.xcore. $device}]
set area_prints [lmap path $drawn_paths {format "print @q.%s.qnpn13g2\[area\]" $path}]

# Check a deck's log against the whole circuit's draws
proc check_draws {name log} {
    global circuit_draws drawn_paths
    if {[catch {extract::same_draws $circuit_draws [extract::drawn_areas $log] $name $drawn_paths} count]} {
        fail "draws: $count"
    }
    puts "draws: the $name deck carries the whole circuit's area factors on all $count pair and tail devices"
}
set thermal_voltage [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]

# Write a deck, run it and return its log
proc simulate {name lines} {
    global work_dir simulator
    set deck [file join $work_dir $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel
    return [measure::run_ngspice $simulator $deck [file join $work_dir $name.log] $name]
}

puts "model bench: mode $mode, corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unset"}],\
 seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}],\
 $vdd V, $temp C, work folder $work_dir"
flush stdout

# Run the whole circuit
# The transient gives the LO-node drive against the RF bases' common mode and
# the resting levels; in gain mode it also carries the RF tone for the
# transistors' conversion gain. The operating point after it has the LO
# sources at zero, and the AC current probes into the core's outputs give the
# load impedance, its pole and the followers' gain there.
lassign [expr {$mode eq "gain" ? $gain_record : $drive_record}] step stop start
set rf_amp [expr {$mode eq "gain" ? $gain_tone_v : 0.0}]
foreach pair {a b} {
    set pair_saves($pair) [lmap device $pair_devices($pair) {format "@q.xdut.xcore.%s.qnpn13g2\[ic\]" $device}]
}
set rf_input_lines [list "* RF input between the pins, RF source on and probes off" \
    "save i(vrf)" "alter @vrf\[acmag\] = 1" "alter @iprobe_p\[acmag\] = 0" "alter @iprobe_n\[acmag\] = 0" \
    "ac lin 1 2.441e9 2.441e9" \
    "let rf_in_v_re = real(v(rfp) - v(rfn))" "let rf_in_v_im = imag(v(rfp) - v(rfn))" \
    "let rf_in_i_re = real(-i(vrf))" "let rf_in_i_im = imag(-i(vrf))" \
    {echo "rf_in_v_re = $&rf_in_v_re"} {echo "rf_in_v_im = $&rf_in_v_im"} \
    {echo "rf_in_i_re = $&rf_in_i_re"} {echo "rf_in_i_im = $&rf_in_i_im"}]
set lines [list "* Priham whole circuit for the model's parameters"]
foreach path [concat $includes [list $top_level]] {
    lappend lines ".include \"$path\""
}
lappend lines ".param vcc_v={vdd} trim_code=32 lo_amp=0.3 rf_amp=$rf_amp rf_freq=2.441e9 rf_phase=0" \
    ".include \"$fixture\"" \
    "* ideal AC current probes into the core's outputs, open at DC" \
    "iprobe_p 0 xdut.outp dc 0 ac 1" \
    "iprobe_n 0 xdut.outn dc 0 ac 1 180" \
    ".options klu" \
    ".control" "set num_threads=1" {*}$area_alters \
    "save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo) v(xdut.outp) v(xdut.outn)" \
    "save [join [concat $pair_saves(a) $pair_saves(b)]]" \
    "tran $step $stop $start $step" \
    {*}$area_prints \
    "let pair_current_a = 0 * v(ifp) [join [lmap name $pair_saves(a) {string cat "+ " $name}]]" \
    "let pair_current_b = 0 * v(ifp) [join [lmap name $pair_saves(b) {string cat "+ " $name}]]" \
    "linearize v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo) v(xdut.outp) v(xdut.outn) pair_current_a pair_current_b" \
    "wrdata [file join $work_dir circuit.txt] v(ifp)-v(ifn) v(rfp)-v(rfn) v(xdut.lo)-(v(rfp)+v(rfn))/2 v(xdut.lo) (v(rfp)+v(rfn))/2 v(xdut.outp) v(xdut.outn)" \
    "wrdata [file join $work_dir pair_current.txt] pair_current_a pair_current_b" \
    "destroy all" \
    "* the fixture's RF source carries ac 1, which would add its own conversion" \
    "alter @vrf\[acmag\] = 0" \
    "ac lin 1 1e3 1e3" \
    "let load_low_re = real(v(xdut.outp) - v(xdut.outn))" "let load_low_im = imag(v(xdut.outp) - v(xdut.outn))" \
    {echo "load_low_re = $&load_low_re"} {echo "load_low_im = $&load_low_im"} \
    "ac lin 1 1e6 1e6" \
    "let load_if_re = real(v(xdut.outp) - v(xdut.outn))" "let load_if_im = imag(v(xdut.outp) - v(xdut.outn))" \
    "let buffer_if_re = real(v(ifp) - v(ifn))" "let buffer_if_im = imag(v(ifp) - v(ifn))" \
    {echo "load_if_re = $&load_if_re"} {echo "load_if_im = $&load_if_im"} \
    {echo "buffer_if_re = $&buffer_if_re"} {echo "buffer_if_im = $&buffer_if_im"} \
    {*}$rf_input_lines "quit" ".endc" ".end"
puts "running the whole circuit ($stop transient, then AC at the operating point)"
flush stdout
if {[catch {simulate circuit $lines} log]} {
    fail $log
}
if {![llength $tail_devices]} {
    fail "the netlist [lindex $includes 1] has no tail devices in its core"
}
if {[catch {extract::drawn_areas $log} circuit_draws] || [dict size $circuit_draws] != [llength $drawn_paths]} {
    fail "draws: the whole circuit's log holds [expr {[string is list $circuit_draws] ? [dict size $circuit_draws] : 0}] of [llength $drawn_paths] area factors"
}
puts "draws: whole circuit, [llength $drawn_paths] pair and tail devices, area factors [format %.4f [::tcl::mathfunc::min {*}[dict values $circuit_draws]]] to [format %.4f [::tcl::mathfunc::max {*}[dict values $circuit_draws]]]"


# Read the drive, the resting levels and the transistors' gain
if {[catch {
    lassign [extract::columns [file join $work_dir circuit.txt] 7] times if_diff rf_diff drive lo_node rf_common outp outn

    # drive and resting levels over the last LO periods
    set series [extract::drive $times $drive $lo_hz $harmonics $drive_periods]
    set parameters [dict create f_lo $lo_hz x0 [lindex $series 0]]
    for {set k 1} {$k <= $harmonics} {incr k} {
        dict set parameters xc$k [lindex $series [expr {2 * $k - 1}]]
        dict set parameters xs$k [lindex $series [expr {2 * $k}]]
    }
    set index [lsearch -sorted -real -bisect $times [expr {[lindex $times end] - $drive_periods / $lo_hz}]]
    set window [lrange $times $index end]
    set lo_level [lindex [extract::fit $window [lrange $lo_node $index end] {}] 0]
    set rf_level [lindex [extract::fit $window [lrange $rf_common $index end] {}] 0]
    set outp_level [lindex [extract::fit $window [lrange $outp $index end] {}] 0]
    set outn_level [lindex [extract::fit $window [lrange $outn $index end] {}] 0]
    # LO at the RF pins, which gives each pair its own drive
    # The gain record carries the RF tone next to 2LO, which the fit would
    # take for LO, and the gain does not depend on the few microvolts of u,
    # so gain mode leaves it at zero.
    if {$mode ne "gain"} {
        set series [extract::drive $times $rf_diff $lo_hz $harmonics $drive_periods]
        dict set parameters u0 [lindex $series 0]
        for {set k 1} {$k <= $harmonics} {incr k} {
            dict set parameters uc$k [lindex $series [expr {2 * $k - 1}]]
            dict set parameters us$k [lindex $series [expr {2 * $k}]]
        }
        puts [format "LO at the RF pins: DC %+.2f uV, %.2f uV at LO, %.2f uV at 2 LO" [expr {1e6 * [dict get $parameters u0]}] \
            [expr {1e6 * hypot([dict get $parameters uc1], [dict get $parameters us1])}] \
            [expr {1e6 * hypot([dict get $parameters uc2], [dict get $parameters us2])}]]
    }
    set fundamental [expr {hypot([dict get $parameters xc1], [dict get $parameters xs1])}]
    puts [format "drive: fundamental %.2f mV (a = %.3f), DC %+.3f mV against the RF bases" \
        [expr {1e3 * $fundamental}] [expr {$fundamental / (2 * $thermal_voltage)}] [expr {1e3 * [dict get $parameters x0]}]]
    puts [format "resting levels: LO node %.4f V, RF bases %.4f V, OUTP %.4f V, OUTN %.4f V" $lo_level $rf_level $outp_level $outn_level]

    # transistors' conversion gain, as the conversion bench fits it
    if {$mode eq "gain"} {
        lassign [extract::fit $times $if_diff {1e6}] if_dc if_tone
        lassign [extract::fit $times $rf_diff {2.441e9}] rf_dc rf_tone
        set circuit_gain [expr {20.0 * log10([lindex $if_tone 0] / [lindex $rf_tone 0])}]
        puts [format "transistors: IF %.4f mV for %.4f mV at the pins, %.3f dB" \
            [expr {1e3 * [lindex $if_tone 0]}] [expr {1e3 * [lindex $rf_tone 0]}] $circuit_gain]
    }

    # load impedance and followers at the operating point
    set low_re [extract::echoed $log load_low_re]
    set low_im [extract::echoed $log load_low_im]
    set if_re [extract::echoed $log load_if_re]
    set if_im [extract::echoed $log load_if_im]
    set buffer_re [extract::echoed $log buffer_if_re]
    set buffer_im [extract::echoed $log buffer_if_im]
    if {!($low_re > 0)} {
        error "the load's differential resistance reads $low_re ohm"
    }

    # one pole: Z(0) / Z(f) = 1 + j f / f_if
    set scale [expr {$if_re ** 2 + $if_im ** 2}]
    set ratio_im [expr {($low_im * $if_re - $low_re * $if_im) / $scale}]
    if {!($ratio_im > 0)} {
        error "the load has no pole below its resistance ($ratio_im)"
    }
    dict set parameters f_if [expr {1e6 / $ratio_im}]
    dict set parameters a_buf [expr {hypot($buffer_re, $buffer_im) / hypot($if_re, $if_im)}]
    set load_ac [expr {$low_re / 2.0}]
    puts [format "load: %.1f ohm a side at 1 kHz, pole %.2f MHz, followers %.4f at 1 MHz" \
        $load_ac [expr {[dict get $parameters f_if] / 1e6}] [dict get $parameters a_buf]]
} message]} {
    fail "circuit record: $message"
}

# Read the RF input capacitance and the pairs' current over the LO period
if {[catch {
    dict set parameters c_in [extract::input_capacitance [extract::echoed $log rf_in_v_re] [extract::echoed $log rf_in_v_im] \
        [extract::echoed $log rf_in_i_re] [extract::echoed $log rf_in_i_im] 2.441e9]
    if {![llength $pair_devices(a)] || ![llength $pair_devices(b)]} {
        error "the netlist [lindex $includes 1] has [llength $pair_devices(a)] and [llength $pair_devices(b)] devices in its pairs"
    }

    # Each pair's own current, since unequal tails carry unequal LO ripple
    lassign [extract::columns [file join $work_dir pair_current.txt] 2] times pair_record(a) pair_record(b)
    foreach pair {a b} {
        set series [extract::modulation $times $pair_record($pair) $lo_hz $harmonics $drive_periods]
        for {set k 1} {$k <= $harmonics} {incr k} {
            dict set parameters m${pair}c$k [lindex $series [expr {2 * $k - 2}]]
            dict set parameters m${pair}s$k [lindex $series [expr {2 * $k - 1}]]
        }
    }
    puts [format "RF input: %.1f fF between the pins at 2.441 GHz; pairs' current over %d devices each: %.2f and %.2f %% at LO, %.2f and %.2f %% at 2 LO" \
        [expr {1e15 * [dict get $parameters c_in]}] [llength $pair_devices(a)] \
        [expr {100 * hypot([dict get $parameters mac1], [dict get $parameters mas1])}] \
        [expr {100 * hypot([dict get $parameters mbc1], [dict get $parameters mbs1])}] \
        [expr {100 * hypot([dict get $parameters mac2], [dict get $parameters mas2])}] \
        [expr {100 * hypot([dict get $parameters mbc2], [dict get $parameters mbs2])}]]
} message]} {
    fail "circuit record: $message"
}

# Measure the load with the LO running (gain mode)
# ngspice's AC analysis reads the self-heating HBTs' output conductance with
# the wrong sign, which puts the AC load about 2 % above what the IF sees in
# a transient. The IIP2 figure does not depend on the load, so only the gain
# mode pays for this transient.
if {$mode eq "gain"} {
    set injected 2e-6
    set lines [list "* Priham whole circuit, IF load with the LO on"]
    foreach path [concat $includes [list $top_level]] {
        lappend lines ".include \"$path\""
    }
    lappend lines ".param vcc_v={vdd} trim_code=32 lo_amp=0.3 rf_amp=0 rf_freq=2.441e9 rf_phase=0" \
        ".include \"$fixture\"" \
        "iload_p 0 xdut.outp dc 0 sin(0 $injected 1e6 0 0 0)" \
        "iload_n 0 xdut.outn dc 0 sin(0 $injected 1e6 0 0 180)" \
        ".options klu" \
        ".control" "set num_threads=1" {*}$area_alters \
        "save v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)" \
        "tran $step $stop $start $step" \
        {*}$area_prints \
        "linearize v(ifp) v(ifn) v(xdut.outp) v(xdut.outn)" \
        "wrdata [file join $work_dir load.txt] v(xdut.outp)-v(xdut.outn) v(ifp)-v(ifn)" \
        "quit" ".endc" ".end"
    puts "running the whole circuit with a 1 MHz current into the outputs"
    flush stdout
    if {[catch {
        check_draws load [simulate load $lines]
        lassign [extract::columns [file join $work_dir load.txt] 2] times out_diff if_diff
        set load [extract::load $times $out_diff $if_diff 1e6 $injected]
        set load_ac [dict get $load r]
        dict set parameters f_if [dict get $load f_if]
        dict set parameters a_buf [dict get $load a_buf]
        puts [format "load with the LO on: %.1f ohm a side, pole %.2f MHz, followers %.4f at 1 MHz" \
            $load_ac [expr {[dict get $parameters f_if] / 1e6}] [dict get $parameters a_buf]]
    } message]} {
        fail "load record: $message"
    }
}

# Sweep the core at DC inside the whole circuit
# The deck holds the whole circuit's instances in their order, so the core
# keeps this sample's draws, with the LO off. Sources after them hold the LO
# node and the RF bases at their resting levels, and the outputs at theirs, so
# the holding sources' currents give each pair's balance, tail and slope, and
# each load's resistance.
# The balance and slope come from a fine sweep near the balance, the tail
# from the two ends of the wide span, where the pair is switched. Each end is
# a sweep of two points out from the resting level: a sweep that starts at an
# end needs ngspice's slow gmin stepping to find its first point.
set span 0.24
set fine_span 0.06
set sweep_step 2m
set lines [list "* Priham core at DC in the whole circuit for the model's pair offsets and loads"]
foreach path [concat $includes [list $top_level]] {
    lappend lines ".include \"$path\""
}
lappend lines ".param vcc_v={vdd} trim_code=32 lo_amp=0 rf_amp=0 rf_freq=2.441e9 rf_phase=0" \
    ".include \"$fixture\"" \
    [format "vhold_lo xdut.lo 0 dc %.6f" $lo_level] \
    [format "vhold_rfp rfp 0 dc %.6f" $rf_level] \
    [format "vhold_rfn rfn 0 dc %.6f" $rf_level] \
    [format "vhold_outp xdut.outp 0 dc %.6f" $outp_level] \
    [format "vhold_outn xdut.outn 0 dc %.6f" $outn_level] \
    "* tighter than the header's, because the balance comes from a slope" \
    ".options reltol=1e-6 abstol=1e-14" \
    ".control" "set num_threads=1" {*}$area_alters \
    "* pair A, with pair B on its LO side" \
    [format "alter vhold_rfn dc = %.6f" [expr {$lo_level - 0.4}]] \
    [format "dc vhold_rfp %.6f %.6f %s" [expr {$lo_level - $fine_span}] [expr {$lo_level + $fine_span}] $sweep_step] \
    {*}$area_prints \
    "wrdata [file join $work_dir pair_a.txt] i(vhold_outp)-i(vhold_outn)" \
    [format "dc vhold_rfp %.6f %.6f %.6f" $lo_level [expr {$lo_level - $span}] [expr {-$span}]] \
    "wrdata [file join $work_dir pair_a_low.txt] i(vhold_outp)-i(vhold_outn)" \
    [format "dc vhold_rfp %.6f %.6f %.6f" $lo_level [expr {$lo_level + $span}] $span] \
    "wrdata [file join $work_dir pair_a_high.txt] i(vhold_outp)-i(vhold_outn)" \
    "* pair B, with pair A on its LO side" \
    [format "alter vhold_rfn dc = %.6f" $rf_level] \
    [format "alter vhold_rfp dc = %.6f" [expr {$lo_level - 0.4}]] \
    [format "dc vhold_rfn %.6f %.6f %s" [expr {$lo_level - $fine_span}] [expr {$lo_level + $fine_span}] $sweep_step] \
    "wrdata [file join $work_dir pair_b.txt] i(vhold_outp)-i(vhold_outn)" \
    [format "dc vhold_rfn %.6f %.6f %.6f" $lo_level [expr {$lo_level - $span}] [expr {-$span}]] \
    "wrdata [file join $work_dir pair_b_low.txt] i(vhold_outp)-i(vhold_outn)" \
    [format "dc vhold_rfn %.6f %.6f %.6f" $lo_level [expr {$lo_level + $span}] $span] \
    "wrdata [file join $work_dir pair_b_high.txt] i(vhold_outp)-i(vhold_outn)" \
    "* loads, at the resting point" \
    [format "alter vhold_rfp dc = %.6f" $rf_level] \
    [format "dc vhold_outp %.6f %.6f 5m" [expr {$outp_level - 0.01}] [expr {$outp_level + 0.01}]] \
    "wrdata [file join $work_dir load_p.txt] i(vhold_outp)" \
    [format "dc vhold_outn %.6f %.6f 5m" [expr {$outn_level - 0.01}] [expr {$outn_level + 0.01}]] \
    "wrdata [file join $work_dir load_n.txt] i(vhold_outn)" \
    "quit" ".endc" ".end"
puts "sweeping the core at DC"
flush stdout
if {[catch {
    check_draws core_dc [simulate core_dc $lines]
    foreach pair {a b} {
        lassign [extract::columns [file join $work_dir pair_$pair.txt] 1] sweep current
        set end_current {}
        foreach end {low high} {
            lassign [extract::columns [file join $work_dir pair_${pair}_$end.txt] 1] end_sweep end_points
            if {[llength $end_points] != 2} {
                error "pair_${pair}_$end.txt holds [llength $end_points] points, not the resting level and the $end end"
            }
            lappend end_current [lindex $end_points 1]
        }
        set result [extract::pair $sweep $current $thermal_voltage $end_current]
        dict set parameters it_$pair [dict get $result tail]
        dict set parameters n_$pair [dict get $result n]
        dict set parameters d_$pair [expr {$lo_level - [dict get $result balance]}]
        puts [format "pair %s: offset %+.4f mV, tail %.4f mA, slope factor %.4f" [string toupper $pair] \
            [expr {1e3 * [dict get $parameters d_$pair]}] [expr {1e3 * [dict get $result tail]}] [dict get $result n]]
    }

    # The loads' mismatch comes from this sample's DC sweeps, their value
    # from the whole circuit's AC run, which sees them as the IF does.
    foreach side {p n} {
        lassign [extract::columns [file join $work_dir load_$side.txt] 1] voltages currents
        set load_dc($side) [extract::resistance $voltages $currents]
    }
    set mismatch [expr {($load_dc(p) - $load_dc(n)) / (($load_dc(p) + $load_dc(n)) / 2.0)}]
    dict set parameters r_p [expr {$load_ac * (1.0 + $mismatch / 2.0)}]
    dict set parameters r_n [expr {$load_ac * (1.0 - $mismatch / 2.0)}]
    dict set parameters i_load [expr {($vdd - ($outp_level + $outn_level) / 2.0) / $load_ac}]
    puts [format "loads at DC: %.2f and %.2f ohm, mismatch %+.4f %%; model loads %.2f and %.2f ohm, resting current %.4f mA" \
        $load_dc(p) $load_dc(n) [expr {100.0 * $mismatch}] [dict get $parameters r_p] [dict get $parameters r_n] \
        [expr {1e3 * [dict get $parameters i_load]}]]
} message]} {
    fail "core DC run: $message"
}

# IM2 that the quasi-static pairs leave out
# The record holds, per corner, IF phasors per square volt of the tones at
# the pins: k_0 on the nominal circuit, k_d per volt of the pairs' offset
# difference and k_t per unit of the tails' relative current difference, each
# the transistors' IM2 less the model's without this term (make charge, the
# nominal circuit with a known pair-unit step and a known tail step). The
# model takes each as a current at its outputs, g * v_rf^2, with
# g = -k / (a_buf * Z) through this sample's load Z at 1 MHz; the quadrature
# part that a real g leaves out is printed.
if {$charge eq "off"} {
    puts "charge term: off"
} elseif {[catch {
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    set record [extract::charge $charge_text $corner]
    set r_mean [expr {([dict get $parameters r_p] + [dict get $parameters r_n]) / 2.0}]
    set ratio [expr {1e6 / [dict get $parameters f_if]}]
    set scale [expr {[dict get $parameters a_buf] * $r_mean}]
    set report {}
    foreach term {0 d t} {
        # The record's re + j im stands for re cos(w t) + im sin(w t), the
        # conjugate of the usual phasor, so k / conj(Z) = k * (1 - j ratio) / r_mean.
        lassign [dict get $record k_$term] k_re k_im
        set g_re [expr {-($k_re + $k_im * $ratio) / $scale}]
        set g_im [expr {-($k_im - $k_re * $ratio) / $scale}]
        dict set parameters g_$term $g_re
        set left_out [expr {hypot($g_re, $g_im) > 0 ? 100.0 * abs($g_im) / hypot($g_re, $g_im) : 0.0}]
        lappend report [format "g_%s %.5g (quadrature part left out %.1f %%)" $term $g_re $left_out]
    }
    puts "charge term at $corner: [join $report {, }]"
    puts "charge_record_matches = $charge_matches"
} message]} {
    fail "charge term: $message"
}

# Keep the parameters in the run folder
set model_line ".model mixer priham_model"
dict for {name value} $parameters {
    append model_line [format " %s=%.8g" $name $value]
}
set channel [open [file join $work_dir model_parameters.txt] w]
puts $channel "* Priham model parameters, $mode mode, $vdd V, $temp C"
puts $channel $model_line
close $channel

# Run the model with tones from a floating 100 ohm source
# circuits is a list of name and tones (frequency and amplitude pairs). Each
# circuit is a model instance with its own source and load, and all run in one
# deck and one transient, so that ngspice starts and settles once. Returns a
# dict of each name's columns: time, IF and RF differential.
proc run_models {deck circuits} {
    global osdi temp model_line model_step model_sample model_settle model_stop work_dir
    set lines [list "* Priham model, [join [dict keys $circuits] { and }]" ".control" "pre_osdi $osdi" ".endc" ".temp $temp" $model_line]
    set saved {}
    set writes {}
    dict for {name tones} $circuits {
        set node 0
        set index 0
        foreach {frequency amplitude} $tones {
            incr index
            lappend lines "vrf${index}_$name emf${index}_$name $node dc 0 sin(0 $amplitude $frequency 0 0 0)"
            set node emf${index}_$name
        }
        lappend lines "rsp_$name $node rfp_$name 50" "rsn_$name 0 rfn_$name 50" \
            "nmix_$name rfp_$name rfn_$name ifp_$name ifn_$name mixer" \
            "rload_$name ifp_$name ifn_$name 10k" "cloadp_$name ifp_$name 0 2p" "cloadn_$name ifn_$name 0 2p"
        lappend saved v(ifp_$name) v(ifn_$name) v(rfp_$name) v(rfn_$name)
        lappend writes "wrdata [file join $work_dir $name.txt] v(ifp_$name)-v(ifn_$name) v(rfp_$name)-v(rfn_$name)"
    }
    lappend lines ".options reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        ".control" "set num_threads=1" \
        "tran $model_sample $model_stop $model_settle $model_step" \
        "linearize [join $saved { }]" {*}$writes \
        "quit" ".endc" ".end"
    simulate $deck $lines
    set result [dict create]
    foreach name [dict keys $circuits] {
        dict set result $name [extract::columns [file join $work_dir $name.txt] 2]
    }
    return $result
}

# One tone at 2 LO + 1 MHz, and in iip2 and error modes two tones at 2 LO + 5 MHz
# and 2 LO + 6 MHz, IM2 at 1 MHz, in the same deck
set tone_v [expr {$mode eq "gain" ? $gain_tone_v : $iip2_tone_v}]
set circuits [dict create model_tone [list 2.441e9 $tone_v]]
puts [format "model: one tone of %.3f mV at 2.441 GHz" [expr {1e3 * $tone_v}]]
if {$mode ne "gain"} {
    dict set circuits model_two_tone [list 2.445e9 $iip2_tone_v 2.446e9 $iip2_tone_v]
    puts [format "model: two tones of %.3f mV at 2.445 and 2.446 GHz" [expr {1e3 * $iip2_tone_v}]]
}
flush stdout
if {[catch {
    set model_runs [run_models model_tones $circuits]
    lassign [dict get $model_runs model_tone] times if_diff rf_diff
    set model_if [lindex [extract::phasor $times $if_diff 1e6] 0]
    set model_rf [lindex [extract::phasor $times $rf_diff 2.441e9] 0]
    set model_gain [expr {$model_if / $model_rf}]
    set model_gain_db [expr {20.0 * log10($model_gain)}]
    puts [format "model: IF %.4f mV for %.4f mV at the pins, %.3f dB" [expr {1e3 * $model_if}] [expr {1e3 * $model_rf}] $model_gain_db]
} message]} {
    fail "model run: $message"
}

if {$mode eq "gain"} {
    puts [format "circuit_gain_db = %.4f" $circuit_gain]
    puts [format "model_gain_db = %.4f" $model_gain_db]
    puts [format "gain_error_db = %.4f" [expr {abs($model_gain_db - $circuit_gain)}]]
    exit 0
}

# IIP2 from the two tones
if {[catch {
    lassign [dict get $model_runs model_two_tone] times if_diff rf_diff
    set tone_a [lindex [extract::phasor $times $rf_diff 2.445e9] 0]
    set tone_b [lindex [extract::phasor $times $rf_diff 2.446e9] 0]
    lassign [extract::phasor $times $if_diff 1e6] im2 im2_angle
    set if_a [lindex [extract::phasor $times $if_diff 5e6] 0]
    set if_b [lindex [extract::phasor $times $if_diff 6e6] 0]
    set iip2 [extract::iip2_dbm $tone_a $tone_b $im2 $model_gain]
    puts [format "model: tones %.4f and %.4f mV at the pins, IF %.4f and %.4f mV, IM2 %.4f uV" \
        [expr {1e3 * $tone_a}] [expr {1e3 * $tone_b}] [expr {1e3 * $if_a}] [expr {1e3 * $if_b}] [expr {1e6 * $im2}]]
} message]} {
    fail "model two-tone run: $message"
}
puts [format "pair_offset_difference_mv = %.4f" [expr {1e3 * ([dict get $parameters d_a] - [dict get $parameters d_b])}]]
puts [format "tail_difference_pct = %.4f" [expr {200.0 * ([dict get $parameters it_a] - [dict get $parameters it_b]) \
    / ([dict get $parameters it_a] + [dict get $parameters it_b])}]]
# the IM2 phasor as re cos(w t) + im sin(w t), as the two-tone deck prints it
puts [format "model_im2_re_uv = %.5f" [expr {1e6 * $im2 * cos($im2_angle)}]]
puts [format "model_im2_im_uv = %.5f" [expr {-1e6 * $im2 * sin($im2_angle)}]]
puts [format "model_gain_db = %.4f" $model_gain_db]
puts [format "iip2_dbm = %.3f" $iip2]
if {$mode eq "iip2"} {
    exit 0
}

# Run the same sample's two tones on the transistors
# The whole circuit takes one coherent microsecond of the tones at 2LO + 5
# and 6 MHz, the transistors' own IIP2 bench.
puts "transistors: two tones of 20 mV EMF at 2.445 and 2.446 GHz, one coherent microsecond"
flush stdout
if {[catch {
    set channel [open $transistor_deck r]
    set text [read $channel]
    close $channel
    set text [extract::bench_deck $text {*}$includes $top_level $fixture]
    if {[regsub -line {^\.endc\s*$} $text [join [concat $area_prints [list .endc]] "\n"] text] != 1
            || [regsub -line {^\.control\s*$} $text [join [concat [list .control] $area_alters] "\n"] text] != 1} {
        error "$transistor_deck must hold a .control and an .endc line"
    }
    set log [simulate circuit_two_tone [split $text "\n"]]
    check_draws circuit_two_tone $log
    set circuit_iip2 [extract::echoed $log iip2_circuit_dbm]
    set circuit_im2 [extract::echoed $log im2_uv]
    puts [format "transistors: IM2 %.4f uV, IIP2 %.3f dBm; model %.3f dBm" $circuit_im2 $circuit_iip2 $iip2]
} message]} {
    fail "transistor two-tone run: $message"
}
puts [format "iip2_circuit_dbm = %.3f" $circuit_iip2]
foreach name {im2_re_uv im2_im_uv tone_a_mv tone_b_mv} {
    if {[catch {puts [format "circuit_%s = %.5f" $name [extract::echoed $log $name]]} message]} {
        fail "transistor two-tone run: $message"
    }
}
puts [format "iip2_error_db = %.3f" [expr {abs($iip2 - $circuit_iip2)}]]
