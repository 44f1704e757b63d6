# Priham production trim bench

set tran_step 10p
set tran_stop 150n
set tran_start 100n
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
        -direction { set direction $value }
        default    { fail "unknown option $option (known: -top -fixture -step -stop -start -direction)" }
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
set stop_seconds [seconds $tran_stop]
if {[seconds $tran_start] >= $stop_seconds} {
    fail "the saved window $tran_start to $tran_stop is empty"
}

# Write, run and measure one deck
# Only the time after tran_start is saved and averaged. Turning the LO on moves
# the differential output (c0 falls from 1), and that step settles with the IF
# pole, so an average from time zero would carry several millivolts of error.
# Each point is a fresh ngspice process with the same header, so it draws the
# same mismatch sample from the header's seed. Only the .param values and the
# temperature in .control differ between decks.
proc simulate {vcc temp code} {
    global work_dir includes fixture tran_step tran_stop tran_start stop_seconds simulator
    set name [format "trim_c%02d_v%s_t%s" $code $vcc $temp]
    set deck [file join $work_dir $name.sp]
    set data [file join $work_dir $name.txt]
    set log [file join $work_dir $name.log]

    set lines [list "* Priham trim point, code $code, $vcc V, $temp C"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines ".param trim_code=$code vcc_v=$vcc" ".include \"$fixture\"" \
        ".control" "set num_threads=1" "option temp=$temp" "save v(ifp) v(ifn)" \
        "tran $tran_step $tran_stop $tran_start" "wrdata $data v(ifp)-v(ifn)" "quit" ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines "\n"]
    close $channel

    # Remove the old output so that a failed run cannot be read as this one
    file delete -force $data $log

    set status 0
    if {[catch {exec -ignorestderr env OMP_NUM_THREADS=1 $simulator -b -o $log $deck} output options]} {
        set code_info [dict get $options -errorcode]
        if {[lindex $code_info 0] eq "CHILDSTATUS"} {
            set status [lindex $code_info 2]
        } else {
            error "$name: cannot run $simulator: $output"
        }
    }
    if {$status != 0} {
        error "$name: $simulator exited with status $status (see $log)"
    }

    # Scan the log for errors, because ngspice can exit 0 after a failed analysis
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|[Tt]imestep too small|no such command|Unable to open|No such file|[Cc]annot open|^Undefined parameter} $line]} {
                error "$name: $simulator reported \"[string trim $line]\" (see $log)"
            }
        }
    }

    lassign [measure::read_waveform $data] times values
    set last [lindex $times end]
    if {$last < $stop_seconds * (1.0 - 1e-6)} {
        error "$name: waveform ends at $last s, before $tran_stop"
    }
    return [measure::offset $times $values]
}

# Measure one code during the search
proc search_point {code} {
    global search_vcc search_temp
    set offset [simulate $search_vcc $search_temp $code]
    puts [format "  code %2d at %s V, %s C: %+.3f mV" $code $search_vcc $search_temp [expr {1e3 * $offset}]]
    flush stdout
    return $offset
}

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
