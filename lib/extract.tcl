# Priham model parameter extraction

namespace eval extract {}

# Read the vectors of a wrdata file
# wrdata repeats the time before every vector, so column 2k+1 holds vector k.
proc extract::columns {path count} {
    set rows [measure::read_wrdata $path]
    if {[llength [lindex $rows 0]] != 2 * $count} {
        error "$path has [llength [lindex $rows 0]] columns, expected [expr {2 * $count}]"
    }
    set result [list [lmap row $rows {lindex $row 0}]]
    for {set k 0} {$k < $count} {incr k} {
        set column [expr {2 * $k + 1}]
        lappend result [lmap row $rows {lindex $row $column}]
    }
    return $result
}

# Read a "name = value" line that a deck echoed
proc extract::echoed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        error "the log has no line \"$name = ...\""
    }
    return [measure::number $value " for $name"]
}

# Check a uniform grid and return its step
proc extract::grid_step {times} {
    set count [llength $times]
    if {$count < 3} {
        error "a record needs at least three samples, got $count"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "the record's time does not increase"
    }
    foreach index [list 1 [expr {$count / 2}] [expr {$count - 2}]] {
        set expected [expr {$first + $index * $step}]
        if {abs([lindex $times $index] - $expected) > 1e-3 * $step} {
            error "the record is not on a uniform grid (sample $index at [lindex $times $index] s, expected $expected s)"
        }
    }
    return $step
}

# Phasor of one frequency over a coherent uniform record
# The record spans whole periods of every frequency asked for, so the
# projection is exact; the last sample closes the window and is left out.
# Returns {amplitude phase}, with v = amplitude cos(w t + phase).
proc extract::phasor {times values frequency} {
    set step [grid_step $times]
    set count [expr {[llength $times] - 1}]
    set span [expr {$count * $step}]
    set cycles [expr {$frequency * $span}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
        error "the record spans $cycles periods of $frequency Hz, not a whole number"
    }

    # Rotate a unit phasor, renormalised every period of 1024 samples
    set pi [expr {acos(-1.0)}]
    set first [lindex $times 0]
    set angle [expr {2.0 * $pi * $frequency * $step}]
    set rotate_re [expr {cos($angle)}]
    set rotate_im [expr {-sin($angle)}]
    set start [expr {-2.0 * $pi * $frequency * $first}]
    set unit_re [expr {cos($start)}]
    set unit_im [expr {sin($start)}]
    set sum_re 0.0
    set sum_im 0.0
    for {set k 0} {$k < $count} {incr k} {
        set value [lindex $values $k]
        set sum_re [expr {$sum_re + $value * $unit_re}]
        set sum_im [expr {$sum_im + $value * $unit_im}]
        set next [expr {$unit_re * $rotate_re - $unit_im * $rotate_im}]
        set unit_im [expr {$unit_re * $rotate_im + $unit_im * $rotate_re}]
        set unit_re $next
        if {($k & 1023) == 1023} {
            set exact [expr {$start - 2.0 * $pi * $frequency * ($k + 1) * $step}]
            set unit_re [expr {cos($exact)}]
            set unit_im [expr {sin($exact)}]
        }
    }
    set re [expr {2.0 * $sum_re / $count}]
    set im [expr {2.0 * $sum_im / $count}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
}

# Mean of a coherent uniform record
proc extract::mean {times values} {
    grid_step $times
    set count [expr {[llength $values] - 1}]
    set sum 0.0
    foreach value [lrange $values 0 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $count}]
}

# Least-squares fit of a constant and tones to a short record
# Returns {dc {amplitude phase} ...}, one phasor for each frequency.
proc extract::fit {times values frequencies} {
    set count [llength $times]
    set size [expr {1 + 2 * [llength $frequencies]}]
    if {$count != [llength $values] || $count < $size} {
        error "fit needs equal time and value lists of at least $size samples"
    }
    set pi [expr {acos(-1.0)}]

    # Accumulate the normal equations
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach time $times value $values {
        set basis [list 1.0]
        foreach frequency $frequencies {
            set angle [expr {2.0 * $pi * $frequency * $time}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset right $i [expr {[lindex $right $i] + $bi * $value}]
            for {set j $i} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset normal $i $j [lindex $normal $j $i]
        }
    }

    # Solve by Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $normal $row $column]) > abs([lindex $normal $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $normal $pivot $column]) < 1e-300} {
            error "fit: the tones cannot be separated over this record"
        }
        if {$pivot != $column} {
            set swap [lindex $normal $column]
            lset normal $column [lindex $normal $pivot]
            lset normal $pivot $swap
            set swap [lindex $right $column]
            lset right $column [lindex $right $pivot]
            lset right $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $normal $row $column] / [lindex $normal $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset normal $row $j [expr {[lindex $normal $row $j] - $factor * [lindex $normal $column $j]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $normal $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $normal $row $row]}]
    }

    set result [list [lindex $solution 0]]
    for {set k 1} {$k < $size} {incr k 2} {
        set a [lindex $solution $k]
        set b [lindex $solution [expr {$k + 1}]]
        lappend result [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
    }
    return $result
}

# Fourier series of the LO drive over its last periods
# Returns {x0 xc1 xs1 xc2 xs2 ...}, with x = x0 + sum xc_k cos(k w t) + xs_k sin(k w t).
proc extract::drive {times values frequency harmonics periods} {
    set first [expr {[lindex $times end] - $periods / $frequency}]
    if {$first < [lindex $times 0] - 1e-15} {
        error "the drive record is shorter than $periods LO periods"
    }
    set index [lsearch -sorted -real -bisect $times $first]
    set frequencies {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        lappend frequencies [expr {$k * $frequency}]
    }
    set fit [fit [lrange $times $index end] [lrange $values $index end] $frequencies]
    set series [list [lindex $fit 0]]
    foreach tone [lrange $fit 1 end] {
        lassign $tone amplitude phase
        lappend series [expr {$amplitude * cos($phase)}] [expr {-$amplitude * sin($phase)}]
    }
    return $series
}

# Input offset, tail current and slope factor of one pair from a DC sweep
# The sweep moves one RF base while the other pair sits fully on its LO
# side, so the output current difference is I_T tanh((x - d) / 2 n Vt) plus
# a constant. The slope peaks where the pair balances; the peak is placed
# from the points within 10 % of it, which a constant or a linear term from
# the tails' output resistance does not move.
# Returns a dict: balance (the swept voltage at balance), tail, slope, n.
# With ends {low high}, the currents of a separate run at the two ends of a
# wider span, the tail comes from those, so that the fine sweep can be narrow.
proc extract::pair {sweep current thermal_voltage {ends {}}} {
    set count [llength $sweep]
    if {$count != [llength $current] || $count < 9} {
        error "a pair sweep needs equal voltage and current lists of nine or more points"
    }
    set slopes {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set dv [expr {[lindex $sweep [expr {$k + 1}]] - [lindex $sweep [expr {$k - 1}]]}]
        if {$dv <= 0} {
            error "the pair sweep does not increase at point $k"
        }
        lappend slopes [expr {abs([lindex $current [expr {$k + 1}]] - [lindex $current [expr {$k - 1}]]) / $dv}]
    }
    set peak 0
    for {set k 1} {$k < [llength $slopes]} {incr k} {
        if {[lindex $slopes $k] > [lindex $slopes $peak]} {
            set peak $k
        }
    }
    set largest [lindex $slopes $peak]
    set low $peak
    while {$low > 0 && [lindex $slopes [expr {$low - 1}]] >= 0.9 * $largest} {
        incr low -1
    }
    set high $peak
    while {$high < [llength $slopes] - 1 && [lindex $slopes [expr {$high + 1}]] >= 0.9 * $largest} {
        incr high
    }
    if {$low == 0 || $high == [llength $slopes] - 1} {
        error "the pair does not balance inside the sweep"
    }

    # Keep the window symmetric about the largest slope, because a quartic
    # term would pull the vertex towards the longer side
    set half [expr {min($peak - $low, $high - $peak)}]
    if {$half < 2} {
        error "the sweep is too coarse to place the balance (only [expr {2 * $half + 1}] points near the peak)"
    }
    set low [expr {$peak - $half}]
    set high [expr {$peak + $half}]

    # Fit 1 / sqrt(slope), which is cosh(u) for a tanh pair and so nearly a
    # parabola, about the peak
    set origin [lindex $sweep [expr {$peak + 1}]]
    set terms {}
    for {set k $low} {$k <= $high} {incr k} {
        lappend terms [expr {[lindex $sweep [expr {$k + 1}]] - $origin}] [expr {1.0 / sqrt([lindex $slopes $k])}]
    }
    lassign [parabola $terms] a b c
    if {$c <= 0} {
        error "the slope has no maximum near the balance"
    }
    set vertex [expr {-$b / (2.0 * $c)}]
    set slope [expr {1.0 / ($a - $b * $b / (4.0 * $c)) ** 2}]
    if {[llength $ends]} {
        if {[llength $ends] != 2} {
            error "the pair's ends need two currents, got [llength $ends]"
        }
        set tail [expr {abs([lindex $ends 1] - [lindex $ends 0]) / 2.0}]
    } else {
        set tail [expr {abs([lindex $current end] - [lindex $current 0]) / 2.0}]
    }
    return [dict create balance [expr {$origin + $vertex}] tail $tail slope $slope \
        n [expr {$tail / (2.0 * $thermal_voltage * $slope)}]]
}

# Least-squares parabola through {u y u y ...}
proc extract::parabola {points} {
    foreach name {s0 s1 s2 s3 s4 t0 t1 t2} {
        set $name 0.0
    }
    foreach {u y} $points {
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $u}]
        set s2 [expr {$s2 + $u * $u}]
        set s3 [expr {$s3 + $u ** 3}]
        set s4 [expr {$s4 + $u ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $u * $y}]
        set t2 [expr {$t2 + $u * $u * $y}]
    }
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    if {abs($det) < 1e-300} {
        error "parabola: the points do not fix a parabola"
    }
    set a [expr {($t0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($t1 * $s4 - $s3 * $t2) + $s2 * ($t1 * $s3 - $s2 * $t2)) / $det}]
    set b [expr {($s0 * ($t1 * $s4 - $t2 * $s3) - $t0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)) / $det}]
    set c [expr {($s0 * ($s2 * $t2 - $s3 * $t1) - $s1 * ($s1 * $t2 - $s2 * $t1) + $t0 * ($s1 * $s3 - $s2 * $s2)) / $det}]
    return [list $a $b $c]
}

# Small-signal resistance from a DC sweep of a node's holding source
proc extract::resistance {voltages currents} {
    set count [llength $voltages]
    if {$count != [llength $currents] || $count < 2} {
        error "a resistance needs equal voltage and current lists of two or more points"
    }
    set mean_v [::tcl::mathop::+ {*}$voltages]
    set mean_i [::tcl::mathop::+ {*}$currents]
    set mean_v [expr {$mean_v / $count}]
    set mean_i [expr {$mean_i / $count}]
    set svv 0.0
    set svi 0.0
    foreach v $voltages i $currents {
        set svv [expr {$svv + ($v - $mean_v) ** 2}]
        set svi [expr {$svi + ($v - $mean_v) * ($i - $mean_i)}]
    }
    if {$svi == 0 || $svv == 0} {
        error "the holding source's current does not change with its voltage"
    }
    return [expr {abs($svv / $svi)}]
}

# IIP2 in dBm referred to a differential resistance at the RF pins
# Two tones of pin amplitudes tone_a and tone_b give im2 at the output, and
# a tone at the IM2 product's own offset from 2 LO converts with gain.
proc extract::iip2_dbm {tone_a tone_b im2 gain {resistance 100.0}} {
    foreach {name value} [list "first tone" $tone_a "second tone" $tone_b "IM2" $im2 gain $gain] {
        if {!($value > 0)} {
            error "IIP2: the $name amplitude must be positive, got $value"
        }
    }
    set input_im2 [expr {$im2 / $gain}]
    set intercept [expr {$tone_a * $tone_b / $input_im2}]
    return [expr {10.0 * log10($intercept ** 2 / (2.0 * $resistance) / 1e-3)}]
}

# Point a bench deck's includes at this run's files
# The deck must include priham.spice and fixture.spice on lines of their own;
# the header and the cells' netlist go in front of the top level.
proc extract::bench_deck {text header netlist top_level fixture} {
    set includes [list ".include \"$header\"" ".include \"$netlist\"" ".include \"$top_level\""]
    set top_count [regsub -line {^\.include .*priham\.spice\s*$} $text [join $includes "\n"] text]
    set fixture_count [regsub -line {^\.include .*fixture\.spice\s*$} $text ".include \"$fixture\"" text]
    if {$top_count != 1 || $fixture_count != 1} {
        error "the deck must include priham.spice and fixture.spice once each, on lines of their own"
    }
    return $text
}

# Differential input capacitance from an AC run at one frequency
# v is the pin-to-pin voltage phasor and i the current into the positive
# pin; the resistive part (the centre taps) is left to the model's r_tap.
proc extract::input_capacitance {v_re v_im i_re i_im frequency} {
    foreach {name value} [list "voltage" $v_re "voltage" $v_im "current" $i_re "current" $i_im frequency $frequency] {
        if {![string is double -strict $value]} {
            error "input capacitance: the $name \"$value\" is not a number"
        }
    }
    set scale [expr {$v_re ** 2 + $v_im ** 2}]
    if {!($scale > 0) || !($frequency > 0)} {
        error "input capacitance: no voltage across the pins or no frequency"
    }
    set susceptance [expr {($i_im * $v_re - $i_re * $v_im) / $scale}]
    set capacitance [expr {$susceptance / (2.0 * acos(-1.0) * $frequency)}]
    if {!($capacitance > 0)} {
        error "input capacitance: the input is not capacitive ($capacitance F)"
    }
    return $capacitance
}

# Instances of one subcircuit in a netlist, each as its lower-case words
proc extract::cell_instances {text cell} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq [string tolower $cell]}] }
            .ends   { set inside 0 }
            x*      { if {$inside} { lappend instances $words } }
        }
    }
    return $instances
}

# Pair devices of the core in a netlist: npn13G2 instances of the core
# subcircuit with the collector on an output and the base on LO or an RF pin
proc extract::pair_devices {text {cell core} {tail ""}} {
    set devices {}
    foreach words [cell_instances $text $cell] {
        if {[lsearch -exact $words npn13g2] == 5
                && [lindex $words 1] in {outp outn} && [lindex $words 2] in {lo rfp rfn}
                && ($tail eq "" || [lindex $words 3] eq $tail)} {
            lappend devices [lindex $words 0]
        }
    }
    return $devices
}

# Tail devices of the core: npn13G2 instances with the collector on a tail
# node and the base on VBN
proc extract::tail_devices {text {cell core}} {
    set devices {}
    foreach words [cell_instances $text $cell] {
        if {[lsearch -exact $words npn13g2] == 5 && [lindex $words 1] in {taila tailb} && [lindex $words 2] eq "vbn"} {
            lappend devices [lindex $words 0]
        }
    }
    return $devices
}

# Drawn area factors that a deck printed, as a dict of instance path to value
# ngspice prints "@q.PATH.qnpn13g2[area] = VALUE" for each print line.
proc extract::drawn_areas {text} {
    set areas [dict create]
    foreach {line path value} [regexp -all -line -inline {^@q\.(\S+)\.qnpn13g2\[area\] = (\S+)\s*$} $text] {
        set path [string tolower $path]
        set value [measure::number $value " for the area of $path"]
        if {[dict exists $areas $path] && [dict get $areas $path] != $value} {
            error "drawn areas: $path printed twice with different values"
        }
        dict set areas $path $value
    }
    return $areas
}

# Refuse two decks of one sample whose devices carry different draws
# Every device of the reference must be printed by the other deck with the
# same area factor, so that both decks simulate the same part.
proc extract::same_draws {reference other name {devices {}}} {
    if {![llength $devices]} {
        set devices [dict keys $reference]
    }
    if {![llength $devices]} {
        error "$name: no drawn area was printed"
    }
    set differing {}
    foreach path $devices {
        foreach {label areas} [list reference $reference $name $other] {
            if {![dict exists $areas $path]} {
                error "$name: the $label deck printed no area for $path"
            }
        }
        set first [dict get $reference $path]
        set second [dict get $other $path]
        if {abs($first - $second) > 1e-9 * abs($first)} {
            lappend differing "$path $first against $second"
        }
    }
    if {[llength $differing]} {
        error "$name carries other draws than the whole circuit on [llength $differing] of [llength $devices] devices, first [lindex $differing 0]"
    }
    return [llength $devices]
}

# Fourier series of a record over its last periods, relative to its mean
# Returns {mc1 ms1 mc2 ms2 ...}, with v = mean (1 + sum mc_k cos(k w t) + ms_k sin(k w t)).
proc extract::modulation {times values frequency harmonics periods} {
    set series [drive $times $values $frequency $harmonics $periods]
    set mean [lindex $series 0]
    if {!($mean > 0)} {
        error "modulation: the record's mean is $mean, not positive"
    }
    set terms [lmap term [lrange $series 1 end] {expr {$term / $mean}}]
    foreach term $terms {
        if {abs($term) >= 1.0} {
            error "modulation: the record swings beyond its mean (a term of $term)"
        }
    }
    return $terms
}

# Load, its pole and the followers' gain from a transient with a current
# of amplitude current sin(w t) driven into one output and out of the other
# Returns a dict: r (a side, at low frequency), f_if, a_buf.
proc extract::load {times out_diff if_diff frequency current} {
    if {!($current > 0)} {
        error "load: the injected current must be positive, got $current"
    }
    lassign [fit $times $out_diff [list $frequency]] dc output
    lassign [fit $times $if_diff [list $frequency]] dc buffered
    lassign $output amplitude phase
    if {!($amplitude > 0)} {
        error "load: no signal at the outputs"
    }

    # sin(w t) is cos(w t - pi / 2); one pole gives Z = r / (1 + j f / f_if)
    set magnitude [expr {$amplitude / (2.0 * $current)}]
    set angle [expr {$phase + acos(-1.0) / 2.0}]
    set angle [expr {atan2(sin($angle), cos($angle))}]
    if {!($angle < 0 && $angle > -acos(-1.0) / 2.0)} {
        error "load: the outputs' phase of [expr {$angle * 180.0 / acos(-1.0)}] degrees is not one pole's"
    }
    return [dict create r [expr {$magnitude / cos($angle)}] f_if [expr {-$frequency / tan($angle)}] \
        a_buf [expr {[lindex $buffered 0] / $amplitude}]]
}

# The charge term of one corner from make charge's record
# Returns a dict k_0, k_d and k_t, each {re im}: the IF phasor per square volt
# of the tones at the pins on the nominal circuit, per volt of the pairs'
# offset difference and per unit of the tails' relative current difference.
# A corner the record lacks, a garbled line or a corner listed twice is an error.
proc extract::charge {text corner} {
    set header "corner,k0_re,k0_im,kd_re,kd_im,kt_re,kt_im"
    set lines [lsearch -all -inline -not -regexp [split [string trim $text] "\n"] {^\s*(#|$)}]
    if {[lindex $lines 0] ne $header} {
        error "the charge record does not start with \"$header\""
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "the charge record has a garbled line \"$line\""
        }
        set values [lmap field [lrange $fields 1 end] {measure::number $field " in the charge record"}]
        if {[lindex $fields 0] eq $corner} {
            if {[llength $found]} {
                error "the charge record lists $corner twice"
            }
            set found [dict create k_0 [lrange $values 0 1] k_d [lrange $values 2 3] k_t [lrange $values 4 5]]
        }
    }
    if {![llength $found]} {
        error "the charge record has no row for corner \"$corner\""
    }
    return $found
}

# A print of the circuit that a run simulated: an MD5 of its cells' netlist,
# without the line that names the bench, and of the top level's text, so
# that a record measured on one circuit is not used on another
proc extract::circuit_print {netlist_text top_text} {
    package require md5
    set lines [lsearch -all -inline -not -glob [split $netlist_text "\n"] {\* The cells of bench *}]
    return [string tolower [md5::md5 -hex "[join $lines "\n"]\n$top_text"]]
}

# The circuit print that make charge's record names on its "# circuit: " line
proc extract::charge_circuit {text} {
    if {![regexp -line {^# circuit: ([0-9a-f]{32})\s*$} $text -> print]} {
        error "the charge record names no circuit"
    }
    return $print
}
