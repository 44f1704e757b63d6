# Priham offset trim search

namespace eval trim {
    variable bits 6
}

# Measure one code, once
# Codes already measured are taken from the record, so no code is simulated twice.
proc trim::measure_code {measure_cmd code record_name} {
    upvar 1 $record_name record
    foreach {done offset} $record {
        if {$done == $code} {
            return $offset
        }
    }
    set offset [{*}$measure_cmd $code]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $offset] || abs($offset) > 1e300} {
        error "trim: measurement of code $code returned \"$offset\", not a finite number"
    }
    lappend record $code $offset
    return $offset
}

# Search TRIM[5:0] by the sign of the IF offset
# direction is "lowers" when a higher code lowers v(ifp)-v(ifn), else "raises".
# Returns a dict: code, offset, untrimmed (offset at the middle code), measurements.
proc trim::search {measure_cmd {direction lowers}} {
    variable bits
    if {$direction ni {lowers raises}} {
        error "trim: direction must be lowers or raises, not $direction"
    }
    set top [expr {(1 << $bits) - 1}]
    set record {}

    # Approximate successively from the top bit
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set offset [measure_code $measure_cmd $trial record]
        if {$trial == (1 << ($bits - 1))} {
            set untrimmed $offset
        }
        if {($direction eq "lowers" && $offset > 0) || ($direction eq "raises" && $offset < 0)} {
            set code $trial
        }
    }

    # Check the neighbouring codes
    set best_code ""
    foreach candidate [list $code [expr {$code - 1}] [expr {$code + 1}]] {
        if {$candidate < 0 || $candidate > $top} {
            continue
        }
        set offset [measure_code $measure_cmd $candidate record]
        if {$best_code eq "" || abs($offset) < abs($best_offset)} {
            set best_code $candidate
            set best_offset $offset
        }
    }

    return [dict create code $best_code offset $best_offset untrimmed $untrimmed measurements $record]
}
