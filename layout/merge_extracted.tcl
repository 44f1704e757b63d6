# Merge parallel MOS units of an extracted netlist

namespace eval merge {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable summed {w as ad ps pd}
}

# Read "name=value" words into a dict, with SPICE scale suffixes kept as text.
proc merge::parameters {words context} {
    set params [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)=(\S+)$} $word -> key value]} {
            error "$context: \"$word\" is not a parameter"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

# Convert a SPICE number such as 7u or 1.95626n to a float.
proc merge::number {text context} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa unit]} {
        error "$context: \"$text\" is not a number"
    }
    set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
    return [expr {$mantissa * $factor}]
}

# Merge the MOS units that share every terminal, model and length into one
# device of their summed width with one finger each, and drop devices whose
# terminals all sit on one net (shorted dummies). HBTs, resistors and
# capacitors stay as extracted, because each pair unit keeps its own
# mismatch draw. Returns the new netlist text and a summary dict.
proc merge::netlist {text} {
    variable mos_models
    variable summed
    set lines {}
    set groups [dict create]
    set order {}
    set dropped 0
    set merged 0
    set seen_subckt 0
    set seen_ends 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set context "line $number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend lines $line
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            error "$context: continuation lines are not expected in an extracted netlist"
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr seen_subckt
            lappend lines $line
            continue
        }
        if {$first eq ".ends"} {
            incr seen_ends
            foreach key $order {
                lappend lines [merged_line [dict get $groups $key]]
            }
            set order {}
            set groups [dict create]
            lappend lines $line
            continue
        }
        switch -- [string index $first 0] {
            x {
                set model_index -1
                for {set index 1} {$index < [llength $words]} {incr index} {
                    if {[string first = [lindex $words $index]] >= 0} break
                    set model_index $index
                }
                if {$model_index < 2} {
                    error "$context: no nodes and model in \"$trimmed\""
                }
                set nodes [lrange $words 1 [expr {$model_index - 1}]]
                set model [string tolower [lindex $words $model_index]]
                set params [parameters [lrange $words [expr {$model_index + 1}] end] $context]

                # drop shorted dummies
                if {[llength [lsort -unique $nodes]] == 1} {
                    incr dropped
                    continue
                }
                if {[lsearch -exact $mos_models $model] < 0} {
                    lappend lines $line
                    continue
                }
                if {[llength $nodes] != 4} {
                    error "$context: a MOS needs 4 nodes, found [llength $nodes]"
                }
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        error "$context: the MOS has no $key"
                    }
                }

                # group by terminals, drain and source in either order
                lassign $nodes drain gate source bulk
                set ends [lsort [list $drain $source]]
                set length [number [dict get $params l] $context]
                set key [list $model $gate $bulk $ends $length]
                if {[dict exists $groups $key]} {
                    set group [dict get $groups $key]
                    foreach name $summed {
                        if {[dict exists $params $name]} {
                            dict set group sums $name [expr {[dict get $group sums $name] + [number [dict get $params $name] $context]}]
                        }
                    }
                    dict incr group count
                    dict set groups $key $group
                    incr merged
                } else {
                    set sums [dict create]
                    foreach name $summed {
                        dict set sums $name [expr {[dict exists $params $name] ? [number [dict get $params $name] $context] : 0.0}]
                    }
                    dict set groups $key [dict create name [lindex $words 0] nodes $nodes model $model \
                        params $params sums $sums count 1 line $line]
                    lappend order $key
                }
            }
            c - r {
                if {[llength $words] < 4} {
                    error "$context: \"$trimmed\" has too few fields"
                }
                if {[lindex $words 1] eq [lindex $words 2]} {
                    incr dropped
                    continue
                }
                number [lindex $words 3] $context
                lappend lines $line
            }
            default {
                error "$context: unknown element \"[lindex $words 0]\""
            }
        }
    }
    if {$seen_subckt == 0 || $seen_subckt != $seen_ends} {
        error "the netlist has $seen_subckt .subckt and $seen_ends .ends lines"
    }
    return [list [join $lines "\n"] [dict create dropped $dropped merged $merged]]
}

# Write one group as a single device with summed width and area.
proc merge::merged_line {group} {
    if {[dict get $group count] == 1} {
        return [dict get $group line]
    }
    set params [dict get $group params]
    dict for {name value} [dict get $group sums] {
        if {[dict exists $params $name]} {
            dict set params $name [format %.6g $value]
        }
    }
    set count [dict get $group count]
    dict set params ng [expr {[dict exists $params ng] ? [dict get $params ng] * $count : $count}]
    set words [list [dict get $group name] {*}[dict get $group nodes] [dict get $group model]]
    dict for {name value} $params {
        lappend words "$name=$value"
    }
    return [join $words " "]
}

# Run as a script: merge_extracted.tcl IN OUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_extracted.tcl IN.spice OUT.spice"
        exit 1
    }
    lassign $argv in out
    if {[catch {
        set channel [open $in r]
        set text [read $channel]
        close $channel
        lassign [merge::netlist $text] result summary
        set channel [open $out w]
        puts $channel "* merged from $in by layout/merge_extracted.tcl"
        puts $channel $result
        close $channel
    } message]} {
        puts stderr "merge_extracted: $message"
        exit 1
    }
    puts "merge_extracted: $in to $out, [dict get $summary merged] MOS units merged, [dict get $summary dropped] shorted devices dropped"
}
