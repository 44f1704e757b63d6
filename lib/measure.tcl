# Priham measurements

namespace eval measure {
    variable lo_hz 1.220e9
    variable boltzmann 1.380649e-23
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Check one number
# Tcl itself accepts nan, inf and hex, so a strict pattern is used instead.
proc measure::number {text {where ""}} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "not a number: \"$text\"$where"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1e300} {
        error "not a finite number: \"$text\"$where"
    }
    return $value
}

# Read an ngspice wrdata file into rows of numbers
proc measure::read_wrdata {path} {
    if {![file exists $path]} {
        error "missing simulator output: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set width 0
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$width == 0} {
            set width [llength $fields]
            if {$width < 2 || $width % 2} {
                error "$path line $line_number: expected time and value columns, found $width fields"
            }
        } elseif {[llength $fields] != $width} {
            error "$path line $line_number: $width fields expected, found [llength $fields] (truncated or garbled)"
        }

        # Take plain decimal fields as they are; check anything else one by one
        set plain [regexp {^[-+0-9.eE \t\r]+$} $line]
        if {$plain} {
            foreach field $fields {
                if {![string is double -strict $field]} {
                    set plain 0
                    break
                }
            }
        }
        if {$plain} {
            lappend rows $fields
            continue
        }
        set row {}
        foreach field $fields {
            lappend row [number $field " in $path line $line_number"]
        }
        lappend rows $row
    }

    if {[llength $rows] == 0} {
        error "empty simulator output: $path"
    }
    return $rows
}

# Read one waveform (first time and value columns)
proc measure::read_waveform {path} {
    set times {}
    set values {}
    set previous -Inf
    foreach row [read_wrdata $path] {
        lassign $row time value
        if {$time < $previous} {
            error "$path: time runs backwards at $time s"
        }
        set previous $time
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "$path: a waveform needs at least two samples"
    }
    return [list $times $values]
}

# Run one ngspice deck in batch mode and check its log
# ngspice can exit 0 after a failed analysis, so the log is scanned for errors.
proc measure::run_ngspice {simulator deck log name} {
    file delete -force $log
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
    if {![file exists $log]} {
        error "$name: $simulator wrote no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|[Tt]imestep too small|no such command|Unable to open|No such file|[Cc]annot open|^Undefined parameter} $line]} {
            error "$name: $simulator reported \"[string trim $line]\" (see $log)"
        }
    }
    return $text
}

# Mean over the last whole LO periods
proc measure::offset {times values {period ""}} {
    variable lo_hz
    if {$period eq ""} {
        set period [expr {1.0 / $lo_hz}]
    }
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "offset needs equal time and value lists of two or more samples"
    }
    set first [lindex $times 0]
    set last [lindex $times end]

    # Count whole periods, allowing for rounding of an exact fit
    set periods [expr {int(floor(($last - $first) / $period + 1e-9))}]
    if {$periods < 1} {
        error "waveform spans [expr {$last - $first}] s, less than one LO period"
    }
    set start [expr {max($first, $last - $periods * $period)}]

    # Integrate from the window start by trapezoids
    set area 0.0
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $start} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t0 < $start} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            set t0 $start
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($last - $start)}]
}

# Mean of a waveform between two times, by trapezoids
proc measure::mean_between {times values from to} {
    if {$to <= $from} {
        error "mean over an empty span, $from to $to s"
    }
    # allow for the rounding of times that should meet
    set slack [expr {1e-6 * ($to - $from)}]
    if {[lindex $times 0] > $from + $slack || [lindex $times end] < $to - $slack} {
        error "the waveform spans [lindex $times 0] to [lindex $times end] s, not $from to $to s"
    }
    set from [expr {max($from, [lindex $times 0])}]
    set to [expr {min($to, [lindex $times end])}]
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            continue
        }
        # clip the trapezoid to the span
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Settled offset from three blocks of whole LO periods at the end of a run
# Late in a run the offset still left settles as one exponential, the IF
# pole's, so the means a1, a2, a3 of three equal blocks form a geometric
# series whose limit is a3 + d2 r / (1 - r), with d1 = a2 - a1, d2 = a3 - a2
# and r = d2 / d1 (Aitken's extrapolation). A run that has settled to within
# settled_v a block, or whose blocks do not shrink geometrically (r outside
# 0 to max_ratio), gives the last block's mean, and says so in its kind.
# Returns a dict: estimate, blocks, ratio, kind (extrapolated, settled or
# not_geometric).
proc measure::settled_offset {times values block_periods {period ""} {settled_v 2e-6} {max_ratio 0.85}} {
    variable lo_hz
    if {$period eq ""} {
        set period [expr {1.0 / $lo_hz}]
    }
    if {![string is integer -strict $block_periods] || $block_periods < 1} {
        error "a block must be a whole number of LO periods, not $block_periods"
    }
    set last [lindex $times end]
    set length [expr {$block_periods * $period}]
    set blocks {}
    foreach k {3 2 1} {
        lappend blocks [mean_between $times $values [expr {$last - $k * $length}] [expr {$last - ($k - 1) * $length}]]
    }
    lassign $blocks a1 a2 a3
    set d1 [expr {$a2 - $a1}]
    set d2 [expr {$a3 - $a2}]
    set ratio [expr {$d1 == 0.0 ? 1.0 : $d2 / $d1}]
    if {abs($d2) < $settled_v} {
        return [dict create estimate $a3 blocks $blocks ratio $ratio kind settled]
    }
    if {$ratio <= 0.0 || $ratio >= $max_ratio} {
        return [dict create estimate $a3 blocks $blocks ratio $ratio kind not_geometric]
    }
    return [dict create estimate [expr {$a3 + $d2 * $ratio / (1.0 - $ratio)}] blocks $blocks ratio $ratio kind extrapolated]
}

# Offset of a wrdata file, in volts
proc measure::offset_file {path {period ""}} {
    lassign [read_waveform $path] times values
    return [offset $times $values $period]
}

# Complex Fourier coefficient of an envelope sampled at K phases
# The convention is h(theta) = h_0 + 2 sum Re(h_n exp(j n theta)).
proc measure::fourier {real_parts harmonic {imaginary_parts ""}} {
    set count [llength $real_parts]
    if {$count == 0} {
        error "fourier of an empty envelope"
    }
    if {$imaginary_parts eq ""} {
        set imaginary_parts [lrepeat $count 0.0]
    } elseif {[llength $imaginary_parts] != $count} {
        error "fourier: real and imaginary parts differ in length"
    }
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    for {set k 0} {$k < $count} {incr k} {
        set a [lindex $real_parts $k]
        set b [lindex $imaginary_parts $k]
        set angle [expr {-2.0 * $pi * $harmonic * $k / $count}]
        set re [expr {$re + $a * cos($angle) - $b * sin($angle)}]
        set im [expr {$im + $a * sin($angle) + $b * cos($angle)}]
    }
    return [list [expr {$re / $count}] [expr {$im / $count}]]
}

proc measure::magnitude {complex} {
    lassign $complex re im
    return [expr {hypot($re, $im)}]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# DSB noise factor from frozen-LO points
# Returns a dict: factor, nf_db, white, baseband, reference, h0, h2, c0_over_c2.
proc measure::noise_factor {noise transfer_re args} {
    variable boltzmann
    set options {-transfer_im {} -baseband {} -source_ohm 100.0 -source_temp 290.0}
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "noise_factor: unknown option $key"
        }
        dict set options $key $value
    }
    set count [llength $noise]
    if {$count < 5} {
        error "noise folding needs at least 5 phases to resolve the second harmonic, got $count"
    }
    if {[llength $transfer_re] != $count} {
        error "noise folding: $count noise points but [llength $transfer_re] transfer points"
    }
    set transfer_im [dict get $options -transfer_im]
    if {$transfer_im eq ""} {
        set transfer_im [lrepeat $count 0.0]
    } elseif {[llength $transfer_im] != $count} {
        error "noise folding: imaginary transfer has [llength $transfer_im] points, not $count"
    }
    foreach value $noise {
        if {$value < 0} {
            error "noise folding: negative noise density $value"
        }
    }

    # White sources by their Parseval mean
    set white [mean $noise]

    # Baseband-only sources by their mean transfer squared
    set baseband 0.0
    set index 0
    foreach amplitudes [dict get $options -baseband] {
        incr index
        if {[llength $amplitudes] != $count} {
            error "noise folding: baseband source $index has [llength $amplitudes] points, not $count"
        }
        set baseband [expr {$baseband + [mean $amplitudes] ** 2}]
    }

    # Reference: source noise converted from both sidebands of 2 LO
    set source [expr {4.0 * $boltzmann * [dict get $options -source_temp] * [dict get $options -source_ohm]}]
    set h0 [magnitude [fourier $transfer_re 0 $transfer_im]]
    set upper [magnitude [fourier $transfer_re 2 $transfer_im]]
    set lower [magnitude [fourier $transfer_re -2 $transfer_im]]
    set reference [expr {($upper ** 2 + $lower ** 2) * $source}]
    set largest 0.0
    foreach re $transfer_re im $transfer_im {
        set largest [expr {max($largest, hypot($re, $im))}]
    }
    if {$upper + $lower <= 1e-9 * $largest || $reference <= 0} {
        error "noise folding: the transfer has no second harmonic"
    }

    set factor [expr {($white + $baseband) / $reference}]
    set h2 [expr {sqrt(($upper ** 2 + $lower ** 2) / 2.0)}]
    return [dict create factor $factor nf_db [expr {10.0 * log10($factor)}] \
        white $white baseband $baseband reference $reference \
        h0 $h0 h2 $h2 h_upper $upper h_lower $lower c0_over_c2 [expr {$h0 / $h2}]]
}

# Worst of named values: {name value name value ...}
# max picks the largest magnitude, min the smallest value. A tie keeps the first.
proc measure::worst {pairs {mode max}} {
    if {[llength $pairs] == 0} {
        error "worst of an empty list"
    }
    if {[llength $pairs] % 2} {
        error "worst needs name and value pairs"
    }
    if {$mode ni {max min}} {
        error "worst: mode must be max or min, not $mode"
    }
    set first 1
    foreach {name value} $pairs {
        set value [number $value " for $name"]
        if {$first} {
            set first 0
            set best_name $name
            set best_value $value
        } elseif {$mode eq "max" && abs($value) > abs($best_value)} {
            set best_name $name
            set best_value $value
        } elseif {$mode eq "min" && $value < $best_value} {
            set best_name $name
            set best_value $value
        }
    }
    return [list $best_name $best_value]
}
