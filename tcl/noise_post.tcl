# Priham noise folding

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "noise post: $message"
    exit 1
}

# Read the lines of a file that are not blank or comments
proc data_lines {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend lines [list $number [regexp -all -inline {\S+} $line]]
    }
    return $lines
}

# Read a table indexed by phase k, one row of numbers for each k
proc phase_table {path columns phases} {
    set rows [dict create]
    foreach entry [data_lines $path] {
        lassign $entry number fields
        if {[llength $fields] != $columns} {
            fail "$path line $number: $columns fields expected, found [llength $fields]"
        }
        set k [lindex $fields 0]
        if {![string is integer -strict $k] || $k < 0 || $k >= $phases} {
            fail "$path line $number: phase \"$k\" is not in 0 to [expr {$phases - 1}]"
        }
        if {[dict exists $rows $k]} {
            fail "$path line $number: phase $k given twice"
        }
        if {[catch {
            set values {}
            foreach field [lrange $fields 1 end] {
                lappend values [measure::number $field " in $path line $number"]
            }
        } message]} {
            fail $message
        }
        dict set rows $k $values
    }
    if {[dict size $rows] != $phases} {
        fail "$path has [dict size $rows] phases, expected $phases"
    }
    return $rows
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $env(SIGNOFF_DIR)
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
set temp [expr {[info exists env(SIGNOFF_TEMP)] ? "$env(SIGNOFF_TEMP) C" : "unknown temperature"}]
puts "noise post: run folder $run_dir, corner $corner, $temp"

# Read the run description
set meta [dict create]
foreach entry [data_lines [file join $run_dir noise_meta.txt]] {
    lassign $entry number fields
    if {[llength $fields] != 2} {
        fail "noise_meta.txt line $number: expected a key and a value"
    }
    dict set meta {*}$fields
}
foreach key {phases source_ohm source_temp_k baseband_sources} {
    if {![dict exists $meta $key]} {
        fail "noise_meta.txt has no $key"
    }
}
set phases [dict get $meta phases]
set baseband_count [dict get $meta baseband_sources]
if {![string is integer -strict $phases] || $phases < 8} {
    fail "noise_meta.txt: phases \"$phases\" must be a whole number of 8 or more"
}
if {![string is integer -strict $baseband_count] || $baseband_count < 0} {
    fail "noise_meta.txt: baseband_sources \"$baseband_count\" is not a count"
}
if {[catch {
    set source_ohm [measure::number [dict get $meta source_ohm] " (source_ohm)"]
    set source_temp [measure::number [dict get $meta source_temp_k] " (source_temp_k)"]
} message]} {
    fail "noise_meta.txt: $message"
}

# Refuse another source temperature, because F is defined with the source at 290 K
if {abs($source_temp - 290.0) > 0.01} {
    fail "noise_meta.txt: the source is at $source_temp K, and the noise factor needs it at 290 K"
}

# Read the frozen-LO points
set points [phase_table [file join $run_dir noise_points.txt] 4 $phases]
set noise {}
set transfer_re {}
set transfer_im {}
for {set k 0} {$k < $phases} {incr k} {
    lassign [dict get $points $k] density re im
    lappend noise $density
    lappend transfer_re $re
    lappend transfer_im $im
}

# Read the baseband-only sources
set baseband {}
for {set index 1} {$index <= $baseband_count} {incr index} {
    set table [phase_table [file join $run_dir noise_bb_$index.txt] 2 $phases]
    set amplitudes {}
    for {set k 0} {$k < $phases} {incr k} {
        lappend amplitudes [lindex [dict get $table $k] 0]
    }
    lappend baseband $amplitudes
}

# Fold
if {[catch {
    measure::noise_factor $noise $transfer_re -transfer_im $transfer_im -baseband $baseband \
        -source_ohm $source_ohm -source_temp $source_temp
} result]} {
    fail $result
}
puts [format "noise post: %d phases, white %.4g V^2/Hz, baseband-only %.4g V^2/Hz, source reference %.4g V^2/Hz" \
    $phases [dict get $result white] [dict get $result baseband] [dict get $result reference]]
puts [format "nf_dsb_db = %.3f" [dict get $result nf_db]]
puts "note: the noise figure is an estimate from .noise at $phases frozen LO points, not a periodic noise analysis"
if {$baseband_count == 0} {
    puts "note: no baseband-only source is separated, so every source is counted by its Parseval mean\
 and the estimate is conservative for sources that exist only at baseband"
}
puts [format "c0_over_c2 = %.4f" [dict get $result c0_over_c2]]

# Print the conversion gain of the frozen points, RF above 2LO, to the source EMF
puts [format "frozen_gain_db = %.3f" [expr {20.0 * log10([dict get $result h_lower])}]]
