# Priham noise folding

source [file join [file dirname [file normalize [info script]]] .. .. lib measure.tcl]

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
foreach key {phases source_ohm source_temp_k baseband_sources rf_hz} {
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
    set rf_hz [measure::number [dict get $meta rf_hz] " (rf_hz)"]
} message]} {
    fail "noise_meta.txt: $message"
}
if {$rf_hz <= 0} {
    fail "noise_meta.txt: rf_hz $rf_hz is not a frequency"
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

# Read the source resistors' own output density and the pin voltage per unit
# EMF at each phase, at 1 MHz and at the RF
set source_table [phase_table [file join $run_dir noise_source.txt] 6 $phases]
set source_noise {}
set referred_re {}
set referred_im {}
set rf_pin_sum 0.0
for {set k 0} {$k < $phases} {incr k} {
    lassign [dict get $source_table $k] density if_re if_im rf_re rf_im
    if {$density <= 0.0} {
        fail "noise_source.txt phase $k: the source makes no noise (a failed .noise?)"
    }
    lappend source_noise $density
    set if_mag2 [expr {$if_re * $if_re + $if_im * $if_im}]
    if {$if_mag2 <= 0.0} {
        fail "noise_source.txt phase $k: no pin voltage at 1 MHz (a failed .ac?)"
    }
    if {hypot($rf_re, $rf_im) <= 0.0} {
        fail "noise_source.txt phase $k: no pin voltage at [format %.4g $rf_hz] Hz (a failed .ac?)"
    }
    set rf_pin_sum [expr {$rf_pin_sum + hypot($rf_re, $rf_im)}]
    # ratio = pins at the RF over pins at 1 MHz, both per unit EMF
    set ratio_re [expr {($rf_re * $if_re + $rf_im * $if_im) / $if_mag2}]
    set ratio_im [expr {($rf_im * $if_re - $rf_re * $if_im) / $if_mag2}]
    set h_re [lindex $transfer_re $k]
    set h_im [lindex $transfer_im $k]
    lappend referred_re [expr {$h_re * $ratio_re - $h_im * $ratio_im}]
    lappend referred_im [expr {$h_re * $ratio_im + $h_im * $ratio_re}]
}
set rf_pin_per_emf [expr {$rf_pin_sum / $phases}]

# The source's noise takes the EMF's transfer exactly: the two source
# resistors sit in series with the EMF in one floating branch. So at every
# phase its density is 4kTR |h_k|^2, and its ratio to 4kT0R |h_k|^2 gives the
# temperature at which .noise counted it. It must be the same at every phase.
set source_290 [expr {4.0 * $measure::boltzmann * $source_temp * $source_ohm}]
set simulated_sum 0.0
set expected_sum 0.0
set expected_largest 0.0
set expected_list {}
for {set k 0} {$k < $phases} {incr k} {
    set expected [expr {$source_290 * ([lindex $transfer_re $k] ** 2 + [lindex $transfer_im $k] ** 2)}]
    lappend expected_list $expected
    set expected_largest [expr {max($expected_largest, $expected)}]
    set simulated_sum [expr {$simulated_sum + [lindex $source_noise $k]}]
    set expected_sum [expr {$expected_sum + $expected}]
}
if {$expected_sum <= 0.0} {
    fail "noise_points.txt: no transfer from the source"
}
set ratio_mean [expr {$simulated_sum / $expected_sum}]
for {set k 0} {$k < $phases} {incr k} {
    set expected [expr {$ratio_mean * [lindex $expected_list $k]}]
    if {abs([lindex $source_noise $k] - $expected) > 0.02 * $ratio_mean * $expected_largest} {
        fail [format "noise_source.txt phase %d: the source's own noise %.4g V^2/Hz does not follow the\
 transfer from its EMF (%.4g V^2/Hz at the mean temperature)" $k [lindex $source_noise $k] $expected]
    }
}
set simulated_source [expr {$simulated_sum / $phases}]
set source_noise_temp [expr {$source_temp * $ratio_mean}]

# Fold
#
# At each frozen phase k the .ac gives h_k, the EMF-to-IF transfer with every
# network at 1 MHz, and .noise the output density at 1 MHz. Written as a
# Fourier series over the phases, h = sum of c_m, the source's part of the
# density is 4kTR |h_k|^2 and its Parseval mean 4kTR sum |c_m|^2: the source's
# noise in every sideband m LO +- IF, each taken through the 1 MHz networks.
#
# - RF band, m = +-2: the signal and the source's noise near 2.441 GHz reach
#   the pair bases through the input divider at 2.441 GHz (pins 0.94 of the
#   EMF at tt), not at 1 MHz (0.977). The referred transfer h'_k = h_k q_k/p_k,
#   with p_k and q_k the pin voltage per unit EMF at 1 MHz and at rf_hz at
#   phase k, is the RF at the pins times the 1 MHz transfer from the pins to
#   the IF, which stays at 1 MHz because the converted signal leaves the pairs
#   at the IF. The reference of F (the source's noise converted from both
#   sidebands of 2 LO) and frozen_gain_db come from c'_+-2 of h', and the
#   source's +-2 sideband terms in the density, 4kT0R (|c_2|^2 + |c_-2|^2),
#   are replaced by the same terms of h'.
# - Baseband, m = 0: the source's noise near 1 MHz reaches the IF through c0
#   at 1 MHz, where it physically enters, so it stays at 1 MHz.
# - Other sidebands (m = +-1, +-3, +-4, ...) of the source, and every device
#   source, stay at their 1 MHz transfers. The input is capacitive, so the
#   source's divider only falls with frequency (0.965 of the EMF at 1.22 GHz,
#   0.846 at 4.88 GHz at tt): counting them at 1 MHz overstates their noise,
#   by under 0.02 dB of NF at tt, which keeps the estimate conservative.
#   A device source on the RF side (the taps, the bases' own resistance) is
#   shunted by the same input capacitance in its RF-band sidebands, so the
#   1 MHz count overstates those too.
# - The source's whole part is counted at 290 K: the density less what .noise
#   gave for the source, plus 4kT0R mean |h_k|^2.
if {[catch {
    set quasi [measure::noise_factor $noise $transfer_re -transfer_im $transfer_im -baseband $baseband \
        -source_ohm $source_ohm -source_temp $source_temp]
    set result [measure::noise_factor $noise $referred_re -transfer_im $referred_im -baseband $baseband \
        -source_ohm $source_ohm -source_temp $source_temp]
} message]} {
    fail $message
}
set reference_1mhz [dict get $quasi reference]
set reference [dict get $result reference]
set white_simulated [dict get $quasi white]
set white [expr {$white_simulated - $simulated_source + $expected_sum / $phases - $reference_1mhz + $reference}]
if {$white < $reference} {
    fail [format "the output noise %.4g V^2/Hz is below the source's own noise converted from 2 LO, %.4g V^2/Hz" \
        $white $reference]
}
set factor [expr {($white + [dict get $result baseband]) / $reference}]
puts [format "noise post: %d phases, white %.4g V^2/Hz as simulated, %.4g with the source at %.4g K\
 and its 2 LO sidebands at %.4g Hz; baseband-only %.4g V^2/Hz; source reference %.4g V^2/Hz (%.4g at 1 MHz)" \
    $phases $white_simulated $white $source_temp $rf_hz [dict get $result baseband] $reference $reference_1mhz]
puts [format "nf_dsb_db = %.3f" [expr {10.0 * log10($factor)}]]
puts "note: the noise figure is an estimate from .noise at $phases frozen LO points, not a periodic noise analysis"
puts [format "note: the signal and the source noise converted from 2 LO are referred to the RF pins at %.4g Hz;\
 the rest of the output noise is counted at 1 MHz" $rf_hz]
if {$baseband_count == 0} {
    puts "note: no baseband-only source is separated, so every source is counted by its Parseval mean\
 and the estimate is conservative for sources that exist only at baseband"
}
if {abs($source_noise_temp - $source_temp) > 0.5} {
    puts [format "note: .noise counted the source at %.1f K; the folding counts it at %.4g K" $source_noise_temp $source_temp]
}

# c0 over c2 of the 1 MHz transfer, the frozen points' shape as before
puts [format "c0_over_c2 = %.4f" [dict get $quasi c0_over_c2]]

# Print the conversion gain of the frozen points, RF above 2LO, to the source EMF,
# with the RF referred to the pins at rf_hz, and as the 1 MHz analysis alone gives it
puts [format "frozen_gain_db = %.3f" [expr {20.0 * log10([dict get $result h_lower])}]]
puts [format "frozen_gain_quasi_static_db = %.3f" [expr {20.0 * log10([dict get $quasi h_lower])}]]
puts [format "nf_dsb_quasi_static_db = %.3f" [dict get $quasi nf_db]]
puts [format "rf_pin_per_emf = %.4f" $rf_pin_per_emf]
puts [format "source_noise_temp_k = %.2f" $source_noise_temp]
