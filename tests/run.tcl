# Priham Tcl tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source lib/measure.tcl
source trim/trim.tcl
source layout/merge_extracted.tcl
source lib/extract.tcl

set cases [file join $root tests cases]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set failures {}

# Run one test body as a procedure of its own
proc test {name body} {
    global passed failed failures
    puts -nonewline "test $name ... "
    flush stdout
    if {[catch {apply [list {} $body]} message]} {
        puts "FAILED: $message"
        incr failed
        lappend failures $name
    } else {
        puts ok
        incr passed
    }
    flush stdout
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc near {value expected tolerance what} {
    if {!([string is double -strict $value] && abs($value - $expected) <= $tolerance)} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

# Require a script to raise an error whose message matches a pattern
proc must_fail {script pattern what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what did not fail (returned \"$message\")"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "$what failed for another reason: $message"
    }
}

# Run a Tcl script in its own process, with environment settings
# Returns the exit status and the merged output.
proc run_script {script arguments settings} {
    global env
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [expr {[info exists env($name)] ? [list $env($name)] : {}}]
        set env($name) $value
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }

    # Restore one variable at a time, because unsetting the whole env array unlinks it
    foreach {name old} $saved {
        if {[llength $old]} {
            set env($name) [lindex $old 0]
        } else {
            unset env($name)
        }
    }
    return [list $status $output]
}

# Read a "name = number" figure from a script's output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no line \"$name = ...\" in the output"
    }
    return $value
}

proc envelope {count script} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set theta [expr {2.0 * $pi * $k / $count}]
        lappend values [apply [list theta $script] $theta]
    }
    return $values
}

# Fourier coefficients

# A waveform that settles as one exponential, with LO ripple, sampled unevenly
proc settling_waveform {settled amplitude tau periods {ripple 1e-3}} {
    set period [expr {1.0 / 1.22e9}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < $periods * $period * (1.0 + 1e-12)} {
        lappend times $t
        lappend values [expr {$settled + $amplitude * exp(-$t / $tau) + $ripple * sin(2 * acos(-1) * $t / $period)}]
        set t [expr {min($periods * $period, $t + ([incr k] % 3 + 1) * 7e-12)}]
        if {[lindex $times end] == $periods * $period} {
            break
        }
    }
    return [list $times $values]
}

test settled_offset_extrapolates_one_exponential {
    # a start 30 mV off, settling with the IF pole's 15 ns, after 80 periods
    lassign [settling_waveform -2.000e-3 -30e-3 15e-9 80] times values
    set result [measure::settled_offset $times $values 10]
    check {[dict get $result kind] eq "extrapolated"} "kind [dict get $result kind]"
    near [expr {1e3 * [dict get $result estimate]}] -2.000 0.002 "estimate in mV"
    near [dict get $result ratio] [expr {exp(-10 / 1.22e9 / 15e-9)}] 0.01 "ratio"
    # the last block alone reads further off
    check {abs(1e3 * [lindex [dict get $result blocks] end] + 2.000) > 0.02} "last block [lindex [dict get $result blocks] end]"
}

test settled_offset_settled_and_not_geometric {
    lassign [settling_waveform 1.5e-3 0.0 15e-9 40] times values
    set result [measure::settled_offset $times $values 10]
    check {[dict get $result kind] eq "settled"} "a settled run: [dict get $result kind]"
    near [expr {1e3 * [dict get $result estimate]}] 1.5 1e-4 "settled estimate in mV"
    # a run whose blocks grow apart is judged by its last block, and says so
    set period [expr {1.0 / 1.22e9}]
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 31 * $period / 1000.0}]
        lappend times $t
        lappend values [expr {1e-3 * ($t / (31 * $period)) ** 2}]
    }
    set result [measure::settled_offset $times $values 10]
    check {[dict get $result kind] eq "not_geometric"} "a growing run: [dict get $result kind]"
    check {[dict get $result estimate] == [lindex [dict get $result blocks] end]} "growing run estimate"
    must_fail {measure::settled_offset $times $values 11} {spans} "blocks longer than the run"
    must_fail {measure::settled_offset $times $values 0} {whole number} "a block of no periods"
}

test fourier_constant_envelope {
    set coefficients [envelope 32 {expr {0.731}}]
    near [lindex [measure::fourier $coefficients 0] 0] 0.731 1e-12 "h_0"
    near [lindex [measure::fourier $coefficients 0] 1] 0.0 1e-12 "imaginary part of h_0"
    for {set n 1} {$n <= 16} {incr n} {
        near [measure::magnitude [measure::fourier $coefficients $n]] 0.0 1e-12 "|h_$n|"
    }
}

test fourier_second_harmonic {
    # 0.2 + 0.6 cos(2 theta + 0.5) has h_2 = 0.3 exp(j 0.5)
    set coefficients [envelope 32 {expr {0.2 + 0.6 * cos(2 * $theta + 0.5)}}]
    lassign [measure::fourier $coefficients 2] re im
    near $re [expr {0.3 * cos(0.5)}] 1e-12 "Re h_2"
    near $im [expr {0.3 * sin(0.5)}] 1e-12 "Im h_2"
    near [lindex [measure::fourier $coefficients 0] 0] 0.2 1e-12 "h_0"
    near [measure::magnitude [measure::fourier $coefficients 1]] 0.0 1e-12 "|h_1|"
    near [measure::magnitude [measure::fourier $coefficients 4]] 0.0 1e-12 "|h_4|"
}

test fourier_sech2_drive {
    # sech^2(a sin theta) at a = 1.75 has c0 0.412 and c2 0.201 (the plan's table)
    set coefficients [envelope 32 {expr {1.0 / cosh(1.75 * sin($theta)) ** 2}}]
    near [measure::magnitude [measure::fourier $coefficients 0]] 0.412 0.001 "c0"
    near [measure::magnitude [measure::fourier $coefficients 2]] 0.201 0.001 "c2"
}

# Noise folding

set source_density [expr {4.0 * 1.380649e-23 * 290.0 * 100.0}]

test noise_source_alone {
    # A pure 2 LO transfer with only the source's noise has F = 1
    global source_density
    set transfer [envelope 32 {expr {8.0 * cos(2 * $theta)}}]
    set noise {}
    foreach h $transfer {
        lappend noise [expr {$source_density * $h * $h}]
    }
    set result [measure::noise_factor $noise $transfer]
    near [dict get $result factor] 1.0 1e-9 "F"
    near [dict get $result nf_db] 0.0 1e-8 "NF"
}

test noise_white_parseval {
    # The source seen through c0 as well adds (c0/c2)^2 / 2, and device noise adds its own share
    global source_density
    set transfer [envelope 32 {expr {10.25 + 10.0 * cos(2 * $theta + 0.3)}}]
    set device [expr {3.0 * 2.0 * 25.0 * $source_density}]
    set noise {}
    foreach h $transfer {
        lappend noise [expr {$source_density * $h * $h + $device}]
    }
    set result [measure::noise_factor $noise $transfer]
    near [dict get $result factor] [expr {1.0 + 2.05 ** 2 / 2.0 + 3.0}] 1e-9 "F"
    near [dict get $result c0_over_c2] 2.05 1e-9 "c0/c2"
}

test noise_baseband_mean_transfer {
    # A baseband-only source counts by (mean B)^2, not by the mean of B^2
    global source_density
    set transfer [envelope 32 {expr {10.0 * cos(2 * $theta)}}]
    set noise {}
    foreach h $transfer {
        lappend noise [expr {$source_density * $h * $h}]
    }
    set scale [expr {sqrt(50.0 * $source_density)}]
    set amplitudes [envelope 32 [list expr "$scale * (1.0 + 0.8 * cos(2 * \$theta))"]]
    set result [measure::noise_factor $noise $transfer -baseband [list $amplitudes]]
    near [dict get $result factor] 2.0 1e-9 "F with the baseband source"
    set parseval 0.0
    foreach b $amplitudes {
        set parseval [expr {$parseval + $b * $b / 32.0}]
    }
    check {abs(1.0 + $parseval / (50.0 * $source_density) - 2.0) > 0.3} "the case does not tell the two weightings apart"
}

test noise_bad_inputs {
    set transfer [envelope 32 {expr {cos(2 * $theta)}}]
    must_fail {measure::noise_factor [lrepeat 31 1e-16] $transfer} {transfer points} "unequal lengths"
    must_fail {measure::noise_factor [lrepeat 32 1e-16] [lrepeat 32 1.0]} {second harmonic} "a transfer without 2 LO"
    must_fail {measure::noise_factor [lrepeat 4 1e-16] [lrepeat 4 1.0]} {at least 5} "too few phases"
}

test noise_post_white {
    lassign [run_script benches/scripts/noise_post.tcl {} [list SIGNOFF_DIR [file join $::cases noise white]]] status output
    check {$status == 0} "exit status $status: $output"
    near [figure $output nf_dsb_db] [expr {10.0 * log10(6.10125)}] 0.001 "nf_dsb_db"
    near [figure $output c0_over_c2] 2.05 0.0001 "c0_over_c2"
    check {[regexp {estimate from \.noise} $output]} "no estimate label"
    check {[regexp {conservative} $output]} "no note on the Parseval mean"
    # the same pin voltage at 1 MHz and at the RF, and the source at 290 K, change nothing
    near [figure $output frozen_gain_db] [figure $output frozen_gain_quasi_static_db] 0.0005 "frozen_gain_db"
    near [figure $output nf_dsb_quasi_static_db] [expr {10.0 * log10(6.10125)}] 0.001 "nf_dsb_quasi_static_db"
    near [figure $output source_noise_temp_k] 290.0 0.01 "source_noise_temp_k"
    check {![regexp {counted the source at} $output]} "a note on the source's temperature at 290 K"
}

test noise_post_rf_referred {
    # h = 10.25 + 10 cos 2 theta and device noise 150 x 4kT0R, the source's own noise at 317 K,
    # and the RF pins at 0.92 (1 + 0.1 cos 4 theta) exp(-0.4j) of the 1 MHz pins: the referred
    # c'_+-2 is 0.92 x (5 + 0.1 x 5 / 2), the source's 2 LO sidebands take it, and the source
    # is counted at 290 K
    lassign [run_script benches/scripts/noise_post.tcl {} [list SIGNOFF_DIR [file join $::cases noise rf_referred]]] status output
    check {$status == 0} "exit status $status: $output"
    set c2 [expr {0.92 * 5.25}]
    set white [expr {10.25 ** 2 + 10.0 ** 2 / 2.0 + 150.0 - 2.0 * 5.0 ** 2 + 2.0 * $c2 ** 2}]
    near [figure $output nf_dsb_db] [expr {10.0 * log10($white / (2.0 * $c2 ** 2))}] 0.001 "nf_dsb_db"
    near [figure $output frozen_gain_db] [expr {20.0 * log10($c2)}] 0.001 "frozen_gain_db"
    near [figure $output frozen_gain_quasi_static_db] [expr {20.0 * log10(5.0)}] 0.001 "frozen_gain_quasi_static_db"
    set simulated [expr {317.0 / 290.0 * (10.25 ** 2 + 10.0 ** 2 / 2.0) + 150.0}]
    near [figure $output nf_dsb_quasi_static_db] [expr {10.0 * log10($simulated / 50.0)}] 0.001 "nf_dsb_quasi_static_db"
    near [figure $output rf_pin_per_emf] [expr {0.92 * hypot(0.977, 0.001)}] 0.0001 "rf_pin_per_emf"
    near [figure $output source_noise_temp_k] 317.0 0.01 "source_noise_temp_k"
    near [figure $output c0_over_c2] 2.05 0.0001 "c0_over_c2"
    check {[regexp {estimate from \.noise} $output]} "no estimate label"
    check {[regexp {referred to the RF pins at 2.441e\+09 Hz} $output]} "no note on the RF referral"
    check {[regexp {counted the source at 317.0 K} $output]} "no note on the source's temperature"
}

test noise_post_baseband {
    lassign [run_script benches/scripts/noise_post.tcl {} [list SIGNOFF_DIR [file join $::cases noise baseband]]] status output
    check {$status == 0} "exit status $status: $output"
    near [figure $output nf_dsb_db] [expr {10.0 * log10(7.10125)}] 0.001 "nf_dsb_db"
    check {![regexp {conservative} $output]} "the Parseval note is printed with a separated source"
}

test noise_post_bad_inputs {
    foreach {folder pattern} {
        missing_points   {missing .*noise_points}
        missing_baseband {missing .*noise_bb_1}
        garbled          {4 fields expected}
        text_number      {not a number}
        nan              {not a number: "nan"}
        wrong_count      {31 phases, expected 32}
        missing_source   {missing .*noise_source}
        garbled_source   {6 fields expected}
        dead_pin         {phase 7: no pin voltage at 2.441e\+09 Hz}
        silent_source    {phase 3: the source makes no noise}
        source_mismatch  {does not follow the transfer from its EMF}
        no_rf_hz         {has no rf_hz}
        rf_hz_text       {not a number: "2.441GHz"}
    } {
        lassign [run_script benches/scripts/noise_post.tcl {} [list SIGNOFF_DIR [file join $::cases noise $folder]]] status output
        check {$status != 0} "$folder: exit status 0"
        check {[regexp -- $pattern $output]} "$folder: unexpected message: $output"
        check {![regexp {nf_dsb_db =} $output]} "$folder: a figure was printed"
    }
}

# IF offset

# Write a waveform on a non-uniform grid with 1.22 GHz ripple and its harmonic
proc offset_waveform {path offset} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 1.22e9}]
    set seed 12345
    set time 0.2345e-9
    set channel [open $path w]
    while {$time < 20.1e-9} {
        set value [expr {$offset + 0.15 * sin($omega * $time - 0.96) + 0.04 * cos(2.0 * $omega * $time + 0.2)}]
        puts $channel [format " %.12e  %.12e " $time $value]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set time [expr {$time + 0.5e-12 + 1.5e-12 * $seed / 2147483648.0}]
    }
    set value [expr {$offset + 0.15 * sin($omega * 20.1e-9 - 0.96) + 0.04 * cos(2.0 * $omega * 20.1e-9 + 0.2)}]
    puts $channel [format " %.12e  %.12e " 20.1e-9 $value]
    close $channel
}

foreach {name offset} {offset_positive 3.7e-3 offset_negative -2.9e-3} {
    test $name [list apply {{offset} {
        set path [file join $::scratch offset_[expr {$offset > 0 ? "positive" : "negative"}].txt]
        offset_waveform $path $offset
        near [measure::offset_file $path] $offset 20e-6 "offset"

        # The whole record is 24.2 LO periods, so a mean over all of it is visibly wrong
        lassign [measure::read_waveform $path] times values
        set whole [measure::offset $times $values [expr {([lindex $times end] - [lindex $times 0]) / 1.0}]]
        check {abs($whole - $offset) > 200e-6} "the case does not test the window ([expr {$whole - $offset}] V)"
    }} $offset]
}

test offset_window_interpolation {
    # A ramp on a coarse grid whose window starts inside a long step
    set period [expr {1.0 / 1.22e9}]
    set times [list 0.0 [expr {0.3 * $period}] [expr {1.7 * $period}] [expr {2.5 * $period}]]
    set values {}
    foreach time $times {
        lappend values [expr {1e-3 + 2e-3 * $time / $period}]
    }
    near [measure::offset $times $values] 4e-3 1e-12 "mean of the ramp over two periods"
}

test offset_short_record {
    set path [file join $::scratch offset_short.txt]
    set channel [open $path w]
    puts $channel " 0.0 1.0e-3\n 0.5e-9 1.0e-3"
    close $channel
    must_fail {measure::offset_file $path} {less than one LO period} "a record shorter than a period"
}

# Worst case

test worst_unequal_both_orders {
    check {[measure::worst {a 1.5 b -3.25 c 2.0}] eq {b -3.25}} "largest magnitude, negative in the middle"
    check {[measure::worst {c 2.0 b -3.25 a 1.5}] eq {b -3.25}} "largest magnitude, reversed"
    check {[measure::worst {x 0.5 y 0.7}] eq {y 0.7}} "larger second"
    check {[measure::worst {y 0.7 x 0.5}] eq {y 0.7}} "larger first"
    check {[measure::worst {g1 13.2 g2 11.9 g3 12.5} min] eq {g2 11.9}} "smallest for a min row"
    check {[measure::worst {g3 12.5 g2 11.9 g1 13.2} min] eq {g2 11.9}} "smallest for a min row, reversed"
    check {[measure::worst {p -4.0 q -5.0} min] eq {q -5.0}} "min row with negative values"
}

test worst_ties_and_empty {
    check {[measure::worst {a 2.0 b -2.0}] eq {a 2.0}} "a tie keeps the first"
    check {[measure::worst {b -2.0 a 2.0}] eq {b -2.0}} "a tie keeps the first, reversed"
    check {[measure::worst {only 0.0}] eq {only 0.0}} "one value"
    must_fail {measure::worst {}} {empty} "an empty list"
    must_fail {measure::worst {a 1.0 b nan}} {not a number} "a NaN value"
    must_fail {measure::worst {a 1.0 b}} {pairs} "an odd list"
}

# Simulator output

test wrdata_valid {
    set path [file join $::cases wrdata valid.txt]
    lassign [measure::read_waveform $path] times values
    check {[llength $times] == 49} "[llength $times] samples read"
    near [measure::offset_file $path] 2e-3 1e-4 "offset of the valid file"
}

test wrdata_missing_or_garbled {
    must_fail {measure::offset_file [file join $::cases wrdata no_such_file.txt]} {missing} "a missing file"
    foreach {name pattern} {
        empty.txt            {empty}
        blank_lines.txt      {empty}
        truncated_line.txt   {truncated}
        truncated_pair.txt   {truncated}
        truncated_number.txt {not a number}
        text_number.txt      {not a number}
        nan.txt              {not a number: "-nan"}
        inf.txt              {not a number: "inf"}
        time_backwards.txt   {backwards}
    } {
        must_fail {measure::offset_file [file join $::cases wrdata $name]} $pattern $name
    }
}

# Trim search

# A synthetic DAC: offset in volts at a code, 1.6 mV a step, optionally bowed
proc dac {offset direction bow code} {
    set step [expr {$code - 32}]
    set sense [expr {$direction eq "lowers" ? -1.0 : 1.0}]
    return [expr {$offset + $sense * 1.6e-3 * $step * (1.0 + $bow * $step / 32.0) + 0.2e-3 * $bow * sin($code)}]
}

proc logged_dac {args} {
    lappend ::trim_calls [lindex $args end]
    return [dac {*}$args]
}

test trim_search_synthetic {
    foreach direction {lowers raises} {
        foreach bow {0.0 0.05} {
            foreach offset {12.5e-3 -21.3e-3 0.3e-3 -0.45e-3 49.1e-3 -50.3e-3} {
                set ::trim_calls {}
                set result [trim::search [list logged_dac $offset $direction $bow] $direction]
                set where "$direction, bow $bow, offset $offset"

                set best 0
                for {set code 1} {$code < 64} {incr code} {
                    if {abs([dac $offset $direction $bow $code]) < abs([dac $offset $direction $bow $best])} {
                        set best $code
                    }
                }
                check {[dict get $result code] == $best} "$where: code [dict get $result code], best $best"
                near [dict get $result offset] [dac $offset $direction $bow $best] 1e-15 "$where: offset"
                near [dict get $result untrimmed] [dac $offset $direction $bow 32] 1e-15 "$where: untrimmed offset"
                check {[lindex $::trim_calls 0] == 32} "$where: first code [lindex $::trim_calls 0]"
                check {[llength $::trim_calls] <= 9} "$where: [llength $::trim_calls] measurements"
                check {[llength [lsort -unique $::trim_calls]] == [llength $::trim_calls]} "$where: a code measured twice"
                check {[llength [dict get $result measurements]] == 2 * [llength $::trim_calls]} "$where: record"
            }
        }
    }
}

test trim_search_beyond_range {
    foreach direction {lowers raises} {
        foreach {offset rail} [list 80e-3 [expr {$direction eq "lowers" ? 63 : 0}] -80e-3 [expr {$direction eq "lowers" ? 0 : 63}]] {
            set result [trim::search [list dac $offset $direction 0.0] $direction]
            check {[dict get $result code] == $rail} "$direction, $offset V: code [dict get $result code], expected $rail"
        }
    }
}

test trim_search_convention_matters {
    set result [trim::search [list dac 12.5e-3 lowers 0.0] raises]
    check {[dict get $result code] != 40} "a search with the wrong sign convention still found code 40"
    must_fail {trim::search [list dac 1e-3 lowers 0.0] sideways} {direction} "an unknown convention"
    must_fail {trim::search [list apply {{code} {return nan}}]} {not a finite number} "a NaN measurement"
}

# Trim bench with ngspice

# Offset of the synthetic fixture: 1 kohm loads with tc1 1e-3, 1.6 uA a code, 2 uA/V
proc fixture_offset {offset_ua code vcc temp} {
    return [expr {(1.0 + 1e-3 * ($temp - 27)) * ($offset_ua + 2.0 * ($vcc - 2.7) - 1.6 * ($code - 32))}]
}

proc run_trim_bench {header fixture folder} {
    set settings [list SIGNOFF_HEADER [file join $::cases trim $header] \
        SIGNOFF_NETLIST [file join $::cases trim cells.spice] SIGNOFF_DIR [file join $::scratch $folder] \
        SIGNOFF_VDD 2.7 SIGNOFF_TEMP 27 SIGNOFF_SEED 1 SIGNOFF_CORNER tt SIGNOFF_VDIG 1.2]
    # The synthetic fixture settles in a few ns, so 24 LO periods from the operating
    # point and restarts of 16 to 24 periods, judged by three blocks of 4, are enough
    set arguments [list -top [file join $::cases trim top.spice] -fixture [file join $::cases trim $fixture] -periods 24,24,16,16,16 -blocks 4,4,4,4,4]
    return [run_script benches/scripts/trim_bench.tcl $arguments $settings]
}

foreach {name header offset_ua expected_code} {
    trim_bench_positive header_positive.spice 12.5 40
    trim_bench_negative header_negative.spice -21.3 19
} {
    test $name [list apply {{header offset_ua expected_code} {
        lassign [run_trim_bench $header fixture.spice [file rootname $header]] status output
        check {$status == 0} "exit status $status: $output"
        check {[figure $output trim_code] == $expected_code} "trim_code [figure $output trim_code], expected $expected_code"
        near [figure $output offset_before_mv] [expr {abs($offset_ua)}] 0.03 "offset_before_mv"
        set worst 0.0
        foreach vcc {2.5 2.7 2.9} {
            foreach temp {-20 27 85} {
                set worst [expr {max($worst, abs([fixture_offset $offset_ua $expected_code $vcc $temp]))}]
            }
        }
        near [figure $output offset_after_mv] $worst 0.03 "offset_after_mv"
    }} $header $offset_ua $expected_code]
}

test trim_bench_failed_simulation {
    foreach {fixture pattern} {
        fixture_broken.spice    {exited with status}
        fixture_no_output.spice {reported}
    } {
        lassign [run_trim_bench header_positive.spice $fixture [file rootname $fixture]] status output
        check {$status != 0} "$fixture: exit status 0"
        check {[regexp -- $pattern $output]} "$fixture: unexpected message: $output"
        check {![regexp {offset_after_mv =} $output]} "$fixture: a figure was printed"
    }
}

test trim_bench_same_seed_repeats {
    # A fixed seed must give the same draw, and so the same numbers, in every run
    lassign [run_trim_bench header_seeded.spice fixture.spice seeded_first] status first
    check {$status == 0} "first run, exit status $status: $first"
    lassign [run_trim_bench header_seeded.spice fixture.spice seeded_second] status second
    check {$status == 0} "second run, exit status $status: $second"
    foreach name {offset_before_mv offset_after_mv trim_code} {
        check {[figure $first $name] eq [figure $second $name]} "$name differs: [figure $first $name], [figure $second $name]"
    }
    check {[figure $first offset_before_mv] > 0.1} "the seeded draw gave no offset"
    set files {}
    foreach folder {seeded_first seeded_second} {
        set channel [open [file join $::scratch $folder trim_c32_v2.7_t27.txt]]
        lappend files [read $channel]
        close $channel
    }
    check {[lindex $files 0] eq [lindex $files 1]} "the two runs wrote different waveforms"
}

# Vce of every HBT

test vce_flatten_hierarchy {
    source benches/scripts/vce_post.tcl
    set channel [open [file join $::cases vce good cells.spice]]
    set text [read $channel]
    close $channel
    append text "\nxdut a b in 0 block\n"
    set hbts [netlist::hbts $text]
    check {[llength $hbts] == 2} "found [llength $hbts] HBTs, expected 2"
    check {[lindex $hbts 0] eq {xdut.xp.xq1 a in xdut.tail}} "first HBT is [lindex $hbts 0]"
    check {[lindex $hbts 1] eq {xdut.xp.xq2 b in xdut.tail}} "continuation line lost: [lindex $hbts 1]"
}

test vce_worst_both_orders {
    source benches/scripts/vce_post.tcl
    lassign [run_script benches/scripts/vce_post.tcl {} [list SIGNOFF_DIR [file join $::cases vce good]]] status output
    check {$status == 0} "post failed: $output"
    near [figure $output vce_max_v] 1.35 1e-9 "largest Vce (xq2, second dump)"
    near [figure $output vbc_max_v] 0.4 1e-9 "largest Vbc (xq1, first dump)"
    check {[string match "*largest Vce on xdut.xp.xq2*" $output]} "wrong worst device: $output"
    set early [vce::worst [dict create q1 {1.3 0.1} q2 {1.1 0.2}] 0]
    set late [vce::worst [dict create q2 {1.1 0.2} q1 {1.3 0.1}] 0]
    check {[lindex $early 0] eq "q1" && [lindex $late 0] eq "q1"} "worst pick depends on order: $early $late"
    file delete [file join $::cases vce good hbt_listing.txt]
}

test vce_garbled_or_missing {
    foreach {folder pattern} {garbled {has 4 values} missing_node {not in the dump}} {
        lassign [run_script benches/scripts/vce_post.tcl {} [list SIGNOFF_DIR [file join $::cases vce $folder]]] status output
        check {$status != 0} "$folder: post passed: $output"
        check {[regexp -- $pattern $output]} "$folder: failed for another reason: $output"
    }
    lassign [run_script benches/scripts/vce_post.tcl {} [list SIGNOFF_DIR [file join $::scratch nowhere]]] status output
    check {$status != 0} "a missing run folder passed"
}

# Noise shares by block

test noise_shares_by_block {
    lassign [run_script benches/scripts/noise_shares.tcl {} [list SIGNOFF_DIR [file join $::cases noise_shares good]]] status output
    check {$status == 0} "post failed: $output"
    near [figure $output tap_share_pct] 5.0 1e-6 "tap share (20 + 30 of 1000, parts not counted twice)"
    near [figure $output source_share_pct] 50.0 1e-6 "source share"
    check {[regexp {xdut.xcore.xpairs\s+40.00 %} $output]} "pairs not grouped as 40 %: $output"
    check {[regexp {xdut.xcore.xloads\s+5.00 %} $output]} "a MOS with _ in its model name was dropped: $output"
}

test noise_shares_bad_listing {
    foreach {folder pattern} {garbled {bad value} no_total {no onoise_spectrum} missing {missing noise listing}} {
        lassign [run_script benches/scripts/noise_shares.tcl {} [list SIGNOFF_DIR [file join $::cases noise_shares $folder]]] status output
        check {$status != 0} "$folder: post passed: $output"
        check {[regexp -- $pattern $output]} "$folder: failed for another reason: $output"
    }
}

# Extracted netlist merging

# Read a file of the test cases
proc case_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test merge_parallel_units {
    global cases
    lassign [merge::netlist [case_text [file join $cases merge units.spice]]] text summary
    check {[dict get $summary merged] == 2} "merged [dict get $summary merged] units, expected 2"
    check {[dict get $summary dropped] == 3} "dropped [dict get $summary dropped] devices, expected 3"
    set long [regexp -all -inline -line {^X1 .*$} $text]
    check {[llength $long] == 1} "no merged line for X1"
    check {[string match {*w=2.1e-05 *} [lindex $long 0]]} "X1 is not 21 um wide: [lindex $long 0]"
    check {[string match {*ng=3*} [lindex $long 0]]} "X1 has not 3 fingers: [lindex $long 0]"
    check {[string match {*as=7.14e-12 *} [lindex $long 0]]} "X1 source area is not summed: [lindex $long 0]"
    check {[regexp -line {^X4 D G S VSS .*w=7u l=0.45u} $text]} "the shorter device X4 was merged"
    check {[regexp -line {^X5 } $text] && [regexp -line {^X6 } $text]} "an HBT unit was merged or lost"
    check {![regexp -line {^X(0|2|3|7|9) } $text]} "a dummy or merged unit is still listed"
    check {[regexp -line {^Cw0 D S } $text]} "the coupling capacitor was lost"
}

test merge_garbled_or_cut {
    global cases
    must_fail {merge::netlist [case_text [file join $cases merge garbled.spice]]} {not a number} "a garbled width"
    must_fail {merge::netlist [case_text [file join $cases merge no_ends.spice]]} {\.ends} "a netlist without .ends"
    lassign [run_script layout/merge_extracted.tcl [list [file join $cases merge missing.spice] [file join $::scratch merged.spice]] {}] status output
    check {$status != 0} "a missing netlist did not fail: $output"
}

# Model parameter extraction

# A record of tones {frequency amplitude phase ...} plus a constant
proc tone_record {start step count constant tones} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$start + $k * $step}]
        set value $constant
        foreach {frequency amplitude phase} $tones {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test iip2_two_tone_record {
    # Unequal tones, so that reading one tone twice or IM2 at a fundamental shows
    lassign [tone_record 0.1e-6 50e-12 20000 0.0 {2.445e9 0.015 0.3 2.446e9 0.025 -1.1}] times pins
    lassign [tone_record 0.1e-6 50e-12 20000 8e-3 {5e6 0.07 0.2 6e6 0.11 1.4 1e6 30e-6 0.7 1.22e9 2e-3 0.0 11e6 1e-3 0.5}] times output
    set tone_a [lindex [extract::phasor $times $pins 2.445e9] 0]
    set tone_b [lindex [extract::phasor $times $pins 2.446e9] 0]
    set im2 [lindex [extract::phasor $times $output 1e6] 0]
    near $tone_a 0.015 1e-9 "first tone"
    near $tone_b 0.025 1e-9 "second tone"
    near $im2 30e-6 1e-10 "IM2"
    near [lindex [extract::phasor $times $output 1e6] 1] 0.7 1e-5 "IM2 phase"
    near [extract::mean $times $output] 8e-3 1e-9 "DC"

    # 0.015 x 0.025 x 5 / 30 uV = 62.5 V peak, 19.53 W into 100 ohm
    near [extract::iip2_dbm $tone_a $tone_b $im2 5.0] 42.9073 0.01 "IIP2"
    near [extract::iip2_dbm $tone_a $tone_b $im2 5.0 50.0] 45.9176 0.01 "IIP2 into 50 ohm"
}

test iip2_bad_records {
    lassign [tone_record 0.1e-6 50e-12 19000 0.0 {1e6 1e-3 0.0}] times values
    must_fail {extract::phasor $times $values 1e6} {whole number} "a record of 0.95 periods"
    lassign [tone_record 0.1e-6 50e-12 20000 0.0 {1e6 1e-3 0.0}] times values
    lset times 10000 [expr {[lindex $times 10000] + 20e-12}]
    must_fail {extract::phasor $times $values 1e6} {uniform} "a record off its grid"
    must_fail {extract::iip2_dbm 0.015 0.025 0.0 5.0} {positive} "no IM2"
    must_fail {extract::iip2_dbm 0.015 -0.025 1e-6 5.0} {positive} "a negative tone"
}

test fit_short_record {
    # 0.2 us of a 1 MHz IF on a DC level, as the transistors' gain record fits it
    lassign [tone_record 0.1e-6 10e-12 20000 -1.4e-3 {1e6 4.4e-3 0.9}] times values
    lassign [extract::fit $times $values {1e6}] dc tone
    near $dc -1.4e-3 1e-9 "DC"
    near [lindex $tone 0] 4.4e-3 1e-9 "amplitude"
    near [lindex $tone 1] 0.9 1e-6 "phase"
}

test drive_fourier_series {
    # x = -0.3 mV + 120 mV cos(wt + 0.4) + 15 mV sin(3 wt) over 8.5 periods
    set w [expr {2.0 * acos(-1.0) * 1.22e9}]
    lassign [tone_record 20e-9 10e-12 697 -0.3e-3 [list 1.22e9 0.12 0.4 3.66e9 0.015 [expr {-acos(-1.0) / 2}]]] times values
    set series [extract::drive $times $values 1.22e9 9 8]
    near [lindex $series 0] -0.3e-3 1e-8 "x0"
    near [lindex $series 1] [expr {0.12 * cos(0.4)}] 1e-8 "xc1"
    near [lindex $series 2] [expr {-0.12 * sin(0.4)}] 1e-8 "xs1"
    near [lindex $series 5] 0.0 1e-8 "xc3"
    near [lindex $series 6] 0.015 1e-8 "xs3"
    near [lindex $series 3] 0.0 1e-8 "xc2"
}

# A pair sweep: the other pair on its LO side, the tails' output conductance as a slope
proc pair_sweep {lo offset tail n} {
    set vt 0.025865
    set sweep {}
    set current {}
    for {set k -120} {$k <= 120} {incr k} {
        set v [expr {$lo + 2e-3 * $k}]
        lappend sweep $v
        lappend current [expr {-1.45e-3 + 3e-6 * ($v - $lo) + $tail * tanh(($lo - $v - $offset) / (2.0 * $n * $vt))}]
    }
    return [list $sweep $current]
}

test pair_offset_either_sign {
    foreach offset {1.7e-3 -2.3e-3 0.0} {
        lassign [pair_sweep 1.59 $offset 1.42e-3 1.06] sweep current
        set result [extract::pair $sweep $current 0.025865]
        near [expr {1.59 - [dict get $result balance]}] $offset 5e-6 "offset for $offset V"
        near [dict get $result tail] 1.42e-3 3e-6 "tail for $offset V"
        near [dict get $result n] 1.06 0.01 "slope factor for $offset V"
    }
}

test pair_offset_from_narrow_sweep {
    # the fine sweep within 60 mV of the LO level, the tail from the ends of 240 mV
    set vt 0.025865
    foreach offset {1.7e-3 -2.3e-3} {
        lassign [pair_sweep 1.59 $offset 1.42e-3 1.06] sweep current
        set fine_sweep [lrange $sweep 90 150]
        set fine_current [lrange $current 90 150]
        set ends [list [lindex $current 0] [lindex $current end]]
        set result [extract::pair $fine_sweep $fine_current $vt $ends]
        near [expr {1.59 - [dict get $result balance]}] $offset 5e-6 "offset for $offset V"
        near [dict get $result tail] 1.42e-3 3e-6 "tail for $offset V"
        near [dict get $result n] 1.06 0.01 "slope factor for $offset V"
        must_fail {extract::pair $fine_sweep $fine_current $vt [lrange $ends 0 0]} {two currents} "one end"
    }
}

test pair_sweep_bad {
    lassign [pair_sweep 1.59 0.3 1.42e-3 1.06] sweep current
    must_fail {extract::pair $sweep $current 0.025865} {does not balance} "a pair outside the sweep"
    lassign [pair_sweep 1.59 0.0 1.42e-3 1.06] sweep current
    must_fail {extract::pair [lrange $sweep 0 5] [lrange $current 0 5] 0.025865} {nine or more} "a short sweep"
    must_fail {extract::drive {0 1e-11 2e-11} {0 0 0} 1.22e9 9 8} {shorter} "a drive record under 8 periods"
    must_fail {extract::columns [file join $::cases model sweep_garbled.txt] 1} {truncated or garbled} "a garbled sweep"
    must_fail {extract::columns [file join $::cases model no_such_sweep.txt] 1} {missing} "a missing sweep"
    must_fail {extract::columns [file join $::cases wrdata valid.txt] 2} {columns, expected 4} "a sweep with too few vectors"
}

test load_resistance {
    near [extract::resistance {1.68 1.685 1.69 1.695 1.70} {-9.5e-6 -4.75e-6 0.0 4.75e-6 9.5e-6}] 1052.63 0.01 "load"
    must_fail {extract::resistance {1.68 1.69} {2e-6 2e-6}} {does not change} "a flat current"
}

test echoed_figures {
    set channel [open [file join $::cases model log_no_figure.txt]]
    set text [read $channel]
    close $channel
    near [extract::echoed $text load_low_re] 2186.8 1e-9 "an echoed figure"
    must_fail {extract::echoed $text load_low_im} {no line} "an empty echo"
    must_fail {extract::echoed $text buffer_if_re} {no line} "a missing echo"
}

test model_bench_failed_simulation {
    set folder [file join $::scratch model_broken]
    set settings [list SIGNOFF_HEADER [file join $::cases model header_broken.spice] \
        SIGNOFF_NETLIST [file join $::cases trim cells.spice] SIGNOFF_DIR $folder \
        SIGNOFF_VDD 2.7 SIGNOFF_TEMP 27 SIGNOFF_SEED 1 SIGNOFF_CORNER tt]
    set arguments [list -mode iip2 -osdi [file join $::cases model header_broken.spice] -charge off]
    lassign [run_script benches/scripts/model_bench.tcl $arguments $settings] status output
    check {$status != 0} "exit status 0 with a broken header"
    check {[regexp {reported|exited with status} $output]} "unexpected message: $output"
    check {![regexp {iip2_dbm =} $output]} "a figure was printed"
    lassign [run_script benches/scripts/model_bench.tcl [list -mode iip2 -osdi [file join $::cases model no_such.osdi]] $settings] status output
    check {$status != 0 && [regexp {cannot read} $output]} "a missing model: $output"
    lassign [run_script benches/scripts/model_bench.tcl [list -mode iip2 -charge [file join $::cases model no_such.csv]] $settings] status output
    check {$status != 0 && [regexp {cannot read .*no_such.csv} $output]} "a missing charge record: $output"
    set record [file join $::scratch other_circuit.csv]
    set channel [open $record w]
    puts $channel "# circuit: 0123456789abcdef0123456789abcdef\ncorner,k0_re,k0_im,kd_re,kd_im,kt_re,kt_im\ntt,0,0,0,0,0,0"
    close $channel
    lassign [run_script benches/scripts/model_bench.tcl [list -mode iip2 -charge $record -osdi [file join $::cases model header_broken.spice]] $settings] status output
    check {$status != 0 && [regexp {measured on another circuit} $output]} "a charge record of another circuit is not reported: $output"
    set channel [open $record w]
    puts $channel "corner,k0_re,k0_im,kd_re,kd_im,kt_re,kt_im\ntt,0,0,0,0,0,0"
    close $channel
    lassign [run_script benches/scripts/model_bench.tcl [list -mode iip2 -charge $record] $settings] status output
    check {$status != 0 && [regexp {names no circuit} $output]} "a charge record without its circuit: $output"
    lassign [run_script benches/scripts/model_bench.tcl [list -mode none] $settings] status output
    check {$status != 0 && [regexp {gain, iip2 or error} $output]} "an unknown mode: $output"
}

# RF input, pairs' current and load with the LO on

test input_capacitance {
    # 4160 ohm of taps beside 196 fF at 2.441 GHz
    set w [expr {2.0 * acos(-1.0) * 2.441e9}]
    lassign {0.8 0.1} v_re v_im
    set g [expr {1.0 / 4160}]
    set b [expr {$w * 196e-15}]
    set i_re [expr {$g * $v_re - $b * $v_im}]
    set i_im [expr {$g * $v_im + $b * $v_re}]
    near [expr {1e15 * [extract::input_capacitance $v_re $v_im $i_re $i_im 2.441e9]}] 196.0 0.01 "capacitance"
    must_fail {extract::input_capacitance $v_re $v_im $i_re [expr {-$i_im}] 2.441e9} {not capacitive} "an inductive input"
    must_fail {extract::input_capacitance 0.0 0.0 $i_re $i_im 2.441e9} {no voltage} "no voltage"
    must_fail {extract::input_capacitance $v_re "" $i_re $i_im 2.441e9} {not a number} "an empty voltage"
}

test input_capacitance_from_log {
    set text [case_text [file join $::cases model rf_input_log.txt]]
    set values [lmap name {rf_in_v_re rf_in_v_im rf_in_i_re rf_in_i_im} {extract::echoed $text $name}]
    near [expr {1e15 * [extract::input_capacitance {*}$values 2.441e9]}] 196.89 0.01 "capacitance"
    set text [case_text [file join $::cases model rf_input_garbled.txt]]
    must_fail {extract::echoed $text rf_in_v_im} {not a number} "a garbled echo"
    must_fail {extract::echoed $text rf_in_i_im} {no line} "a missing echo"
}

test pair_devices_of_core {
    set devices [extract::pair_devices [case_text [file join $::cases model pair_cells.spice]]]
    check {$devices eq {x322 xqa_lo_0 x346 x370}} "pair devices read as {$devices}"
    check {[extract::pair_devices [case_text [file join $::cases trim cells.spice]]] eq {}} "a netlist without a core gave devices"
    set text [case_text [file join $::cases model pair_cells.spice]]
    set pair_a [extract::pair_devices $text core taila]
    set pair_b [extract::pair_devices $text core tailb]
    check {$pair_a eq {x322 xqa_lo_0}} "pair A read as {$pair_a}"
    check {$pair_b eq {x346 x370}} "pair B read as {$pair_b}"
}

test tail_devices_of_core {
    set devices [extract::tail_devices [case_text [file join $::cases model pair_cells.spice]]]
    check {$devices eq {x419}} "tail devices read as {$devices}"
    check {[extract::tail_devices [case_text [file join $::cases trim cells.spice]]] eq {}} "a netlist without a core gave tail devices"
}

test draws_same_part {
    set paths {xdut.xcore.x322 xdut.xcore.x346 xdut.xcore.x419}
    set circuit [extract::drawn_areas [case_text [file join $::cases model draws_circuit.log]]]
    check {[dict keys $circuit] eq $paths} "devices read as {[dict keys $circuit]}"
    near [dict get $circuit xdut.xcore.x346] 0.952301 1e-9 "area of x346"
    set same [extract::drawn_areas [case_text [file join $::cases model draws_same.log]]]
    check {[extract::same_draws $circuit $same core_dc $paths] == 3} "the same draws were not accepted"
    set twice [extract::drawn_areas [case_text [file join $::cases model draws_twice.log]]]
    check {[extract::same_draws $circuit $twice circuit_two_tone $paths] == 3} "a device printed twice with one value was not accepted"
    must_fail {extract::drawn_areas [case_text [file join $::cases model draws_twice_other.log]]} {printed twice with different values} "a device printed twice with two values"
}

test draws_other_part_refused {
    set paths {xdut.xcore.x322 xdut.xcore.x346 xdut.xcore.x419}
    set circuit [extract::drawn_areas [case_text [file join $::cases model draws_circuit.log]]]
    set other [extract::drawn_areas [case_text [file join $::cases model draws_other.log]]]
    must_fail {extract::same_draws $circuit $other core_dc $paths} {other draws .* 1 of 3 devices, first xdut.xcore.x346} "a deck with another part's draws"
    must_fail {extract::same_draws $other $circuit core_dc $paths} {other draws} "the same two decks the other way round"
    set missing [extract::drawn_areas [case_text [file join $::cases model draws_missing.log]]]
    must_fail {extract::same_draws $circuit $missing core_dc $paths} {printed no area for xdut.xcore.x419} "a deck that printed one area fewer"
    must_fail {extract::drawn_areas [case_text [file join $::cases model draws_garbled.log]]} {not a number} "a garbled area"
    must_fail {extract::same_draws [dict create] [dict create] core_dc} {no drawn area} "two logs without areas"
}

test iip2_record_model_beside_transistors {
    set output_csv [file join $::scratch iip2_record.csv]
    lassign [run_script records/iip2-transistors.tcl [list [file join $::cases iip2_record good] 3 tt,slow $output_csv] {}] status output
    check {$status == 0} "the record failed: $output"
    set channel [open $output_csv r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set expected {corner,sample,model_dbm,transistors_dbm,model_minus_transistors_db
        tt,1,42.000,35.000,+7.000 tt,2,41.000,44.000,-3.000 tt,3,33.500,29.500,+4.000
        slow,1,40.000,31.000,+9.000 slow,2,37.000,36.000,+1.000 slow,3,45.500,40.000,+5.500}
    check {[lrange $lines 2 end] eq [list {*}$expected]} "record rows: [lrange $lines 2 end]"
    check {[regexp {tt transistors: worst 29.50 dBm, median 35.00 dBm} $output]} "tt summary: $output"
    check {[regexp {slow transistors: worst 31.00 dBm, median 36.00 dBm} $output]} "slow summary: $output"
    check {[regexp {slow model: worst 37.00 dBm} $output]} "slow model summary: $output"
    check {[regexp {tt transistors below \+30 dBm: 1 of 3} $output]} "count below 30 dBm at tt: $output"
    check {[regexp {slow transistors below \+30 dBm: 0 of 3} $output]} "count below 30 dBm at slow: $output"
    check {[regexp {each pair of runs on the same draws} $output]} "draw check not reported: $output"
    lassign [run_script records/iip2-transistors.tcl [list [file join $::cases iip2_record other_draws] 3 tt,slow $output_csv] {}] status output
    check {$status != 0 && [regexp {slow sample 2 carries other draws} $output]} "runs of another part: $output"
    lassign [run_script records/iip2-transistors.tcl [list [file join $::cases iip2_record good] 3 tt,fast $output_csv] {}] status output
    check {$status != 0 && [regexp {no transistors figure for fast sample 1} $output]} "a corner that was not run: $output"
    lassign [run_script records/iip2-transistors.tcl [list [file join $::cases iip2_record garbled] 2 tt $output_csv] {}] status output
    check {$status != 0 && [regexp {garbled} $output]} "a garbled record: $output"
    lassign [run_script records/iip2-transistors.tcl [list [file join $::cases iip2_record short] 2 tt $output_csv] {}] status output
    check {$status != 0 && [regexp {no transistors figure for tt sample 2} $output]} "a missing sample: $output"
    lassign [run_script records/iip2-transistors.tcl [list [file join $::cases iip2_record none] 2 tt $output_csv] {}] status output
    check {$status != 0 && [regexp {cannot read} $output]} "a missing folder: $output"
}

test charge_record_from_steps {
    # tones of 20 mV (4e-4 V^2); transistors less model: nominal 2 + 0.5j uV,
    # pair step of -1 mV adds 43 + 0.5j uV, tail step of 1 % adds 12 uV
    set output_csv [file join $::scratch charge.csv]
    lassign [run_script records/charge.tcl [list [file join $::cases charge good] tt $output_csv] {}] status output
    check {$status == 0} "the record failed: $output"
    set channel [open $output_csv r]
    set text [read $channel]
    close $channel
    set record [extract::charge $text tt]
    foreach {term expected} {k_0 {0.005 0.00125} k_d {-107.5 -1.25} k_t {3.0 0.0}} {
        lassign [dict get $record $term] re im
        near $re [lindex $expected 0] [expr {1e-6 * max(1.0, abs([lindex $expected 0]))}] "$term real part"
        near $im [lindex $expected 1] 1e-6 "$term imaginary part"
    }
    check {[regexp {generated by make charge} $text]} "the record does not name its generator"
    set channel [open spice/priham.spice r]
    set top_text [read $channel]
    close $channel
    set channel [open [file join $::cases charge good spec charge_pair tt cells.spice] r]
    set netlist [read $channel]
    close $channel
    check {[extract::charge_circuit $text] eq [extract::circuit_print $netlist $top_text]} "the record names another circuit"
    lassign [run_script records/charge.tcl [list [file join $::cases charge other_circuit] tt $output_csv] {}] status output
    check {$status != 0 && [regexp {2 different circuits} $output]} "runs of two circuits: $output"
    lassign [run_script records/charge.tcl [list [file join $::cases charge term_on] tt $output_csv] {}] status output
    check {$status != 0 && [regexp {did not leave the charge term out} $output]} "a run with the term on: $output"
    lassign [run_script records/charge.tcl [list [file join $::cases charge small_step] tt $output_csv] {}] status output
    check {$status != 0 && [regexp {too small} $output]} "a step too small to measure: $output"
    lassign [run_script records/charge.tcl [list [file join $::cases charge good] tt,fast $output_csv] {}] status output
    check {$status != 0 && [regexp {cannot read} $output]} "a corner that was not run: $output"
}

test charge_record_bad_text {
    set header "corner,k0_re,k0_im,kd_re,kd_im,kt_re,kt_im"
    set good "# comment\n$header\ntt,1,2,3,4,5,6\nslow,7,8,9,10,11,12\n"
    check {[dict get [extract::charge $good slow] k_t] eq {11.0 12.0}} "slow's tail term"
    must_fail {extract::charge $good fast} {no row for corner} "a corner the record lacks"
    must_fail {extract::charge "$header\ntt,1,2,3\n" tt} {garbled} "a short line"
    must_fail {extract::charge "$header\ntt,1,2,3,4,5,x\n" tt} {not a number} "a word for a number"
    must_fail {extract::charge "$header\ntt,1,2,3,4,5,6\ntt,1,2,3,4,5,6\n" tt} {twice} "a corner listed twice"
    must_fail {extract::charge "tt,1,2,3,4,5,6\n" tt} {does not start} "no header"
    must_fail {extract::charge_circuit "$header\ntt,1,2,3,4,5,6\n"} {names no circuit} "a record without its circuit"
    set print [extract::circuit_print "* The cells of bench a\nx1 a b\n" "top\n"]
    check {$print eq [extract::circuit_print "* The cells of bench b\nx1 a b\n" "top\n"]} "the bench's name changed the print"
    check {$print ne [extract::circuit_print "* The cells of bench a\nx1 a c\n" "top\n"]} "another netlist gave the same print"
    check {$print ne [extract::circuit_print "* The cells of bench a\nx1 a b\n" "top 2\n"]} "another top level gave the same print"
}

test pairs_current_modulation {
    # 2.8 mA with 5 % at LO and 10 % at 2 LO, over 8.5 LO periods
    lassign [tone_record 20e-9 10e-12 697 2.8e-3 [list 1.22e9 0.14e-3 0.0 2.44e9 0.28e-3 [expr {-acos(-1.0) / 2}]]] times values
    set series [extract::modulation $times $values 1.22e9 9 8]
    near [lindex $series 0] 0.05 1e-6 "mc1"
    near [lindex $series 1] 0.0 1e-6 "ms1"
    near [lindex $series 2] 0.0 1e-6 "mc2"
    near [lindex $series 3] 0.10 1e-6 "ms2"
    check {[llength $series] == 18} "[llength $series] terms for 9 harmonics"
    lassign [tone_record 20e-9 10e-12 697 0.0 {1.22e9 0.1e-3 0.0}] times values
    must_fail {extract::modulation $times $values 1.22e9 9 8} {not positive|beyond its mean} "a record without a mean"
    lassign [tone_record 20e-9 10e-12 697 -2.8e-3 {1.22e9 0.1e-3 0.0}] times values
    must_fail {extract::modulation $times $values 1.22e9 9 8} {not positive} "a record of the wrong sign"
}

test load_with_lo_on {
    # 1056 ohm a side with a 12.1 MHz pole, followers 0.95, 2 uA injected
    set pi [expr {acos(-1.0)}]
    set angle [expr {-atan(1.0 / 12.1)}]
    set magnitude [expr {1056.0 * cos($angle)}]
    set output [expr {2.0 * 2e-6 * $magnitude}]
    lassign [tone_record 0.1e-6 10e-12 20000 3e-3 [list 1e6 $output [expr {$angle - $pi / 2}]]] times out_diff
    lassign [tone_record 0.1e-6 10e-12 20000 -1e-3 [list 1e6 [expr {0.95 * $output}] [expr {$angle - $pi / 2 - 0.01}]]] times if_diff
    set load [extract::load $times $out_diff $if_diff 1e6 2e-6]
    near [dict get $load r] 1056.0 0.01 "load"
    near [expr {[dict get $load f_if] / 1e6}] 12.1 1e-4 "pole in MHz"
    near [dict get $load a_buf] 0.95 1e-6 "followers"
    lassign [tone_record 0.1e-6 10e-12 20000 3e-3 [list 1e6 $output [expr {-$angle - $pi / 2}]]] times wrong
    must_fail {extract::load $times $wrong $if_diff 1e6 2e-6} {not one pole} "a load that leads"
    must_fail {extract::load $times $out_diff $if_diff 1e6 0.0} {positive} "no injected current"
}

# Summary

set misses [dict create]
set misses_path [file join $root tests known_misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
        }
    }
    close $channel
}

set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "known miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
if {$failed > 0 && [llength $unlisted] == 0} {
    puts "every failure is a listed known miss"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
