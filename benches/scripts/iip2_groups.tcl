# Priham IIP2 by mismatch group

set deck_template benches/model/iip2_circuit.spice
set top_level spice/priham.spice
set fixture benches/fixture.spice
set simulator ngspice
set groups {hbt pairs tails limiter bias buffer}
set extra_lines {}
set control_lines {}

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. .. lib measure.tcl]
source [file join $script_dir .. .. lib extract.tcl]

proc fail {message} {
    puts stderr "iip2 groups: $message"
    exit 1
}

# Read options
foreach {option value} $argv {
    switch -- $option {
        -groups { set groups $value }
        -deck   { set deck_template $value }
        -extra   { set extra_lines $value }
        -control { set control_lines $value }
        default  { fail "unknown option $option (known: -groups -deck -extra -control)" }
    }
}
if {[llength $argv] % 2} {
    fail "options come in pairs"
}
set known {full none hbt pairs qa_rf qa_lo qb_rf qb_lo tails core_other limiter bias buffer}
foreach group $groups {
    if {$group ni $known} {
        fail "unknown group $group (known: $known)"
    }
}

# Check the environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set work_dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $work_dir
foreach name {deck_template top_level fixture} {
    if {![file readable [set $name]]} {
        fail "cannot read [set $name]"
    }
    set $name [file normalize [set $name]]
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Find every npn13G2 below the mixer
# Each instance line is walked down from the top level's subcircuit, so the
# device gets its flattened name and its terminals' net names in the cell
# that holds it. Cells read after joining continuation lines.
proc subcircuits {paths} {
    set cells [dict create]
    foreach path $paths {
        set text [regsub -all {\n\+} [read_text $path] " "]
        set name ""
        foreach line [split $text "\n"] {
            set fields [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
                continue
            }
            if {[lindex $fields 0] eq ".subckt"} {
                set name [lindex $fields 1]
                dict set cells $name {}
            } elseif {[lindex $fields 0] eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index [lindex $fields 0] 0] eq "x"} {
                set nets {}
                foreach field [lrange $fields 1 end] {
                    if {[string first "=" $field] >= 0} {
                        break
                    }
                    lappend nets $field
                }
                dict lappend cells $name [list [lindex $fields 0] [lrange $nets 0 end-1] [lindex $nets end]]
            }
        }
    }
    return $cells
}

proc walk {cells cell path block} {
    set found {}
    foreach instance [dict get $cells $cell] {
        lassign $instance name nets child
        if {$child eq "npn13g2"} {
            lappend found [list "$path.$name" $block {*}[lrange $nets 0 2]]
        } elseif {[dict exists $cells $child]} {
            set inner [expr {$block eq "" ? $name : $block}]
            lappend found {*}[walk $cells $child "$path.$name" $inner]
        }
    }
    return $found
}

proc group_of {block collector base emitter} {
    switch -- $block {
        xlo   { return limiter }
        xbias { return bias }
        xbuf  { return buffer }
        xcore {}
        default { return other }
    }
    switch -- "$collector $base $emitter" {
        "outn rfp taila" { return qa_rf }
        "outp lo taila"  { return qa_lo }
        "outp rfn tailb" { return qb_rf }
        "outn lo tailb"  { return qb_lo }
    }
    if {$collector in {taila tailb}} {
        return tails
    }
    return core_other
}

set cells [subcircuits [list $netlist $top_level]]
if {![dict exists $cells priham]} {
    fail "no subcircuit priham in $top_level"
}
set devices {}
foreach device [walk $cells priham xdut ""] {
    lassign $device name block collector base emitter
    lappend devices [list $name [group_of $block $collector $base $emitter]]
}
set counts [dict create]
foreach device $devices {
    dict incr counts [lindex $device 1]
}
puts "iip2 groups: [llength $devices] npn13G2 instances: $counts"
foreach group {qa_rf qa_lo qb_rf qb_lo tails limiter bias buffer} {
    if {![dict exists $counts $group]} {
        fail "no npn13G2 of group $group was found in the netlists"
    }
}

# Read every HBT's drawn area factor in this sample
if {[catch {extract::bench_deck [read_text $deck_template] $header $netlist $top_level $fixture} deck_text]} {
    fail "$deck_template: $deck_text"
}
set prints {}
foreach device $devices {
    lappend prints "print @q.[lindex $device 0].qnpn13g2\[area\]"
}
set areas_deck [regsub {\.control.*\.endc} $deck_text \
    [join [list .control op {*}$prints quit .endc] "\n"]]
write_text [file join $work_dir areas.sp] $areas_deck
if {[catch {measure::run_ngspice $simulator [file join $work_dir areas.sp] [file join $work_dir areas.log] areas} log]} {
    fail $log
}
set area [dict create]
foreach device $devices {
    set name [lindex $device 0]
    set pattern "^@q\\.[string map {. \\.} $name]\\.qnpn13g2\\\[area\\\] = (\\S+)\\s*\$"
    if {![regexp -line -nocase $pattern $log -> value]} {
        fail "areas.log has no area for $name"
    }
    dict set area $name [measure::number $value " for the area of $name"]
}
set spread 0.0
dict for {name value} $area {
    set spread [expr {max($spread, abs($value - 1.0))}]
}
puts [format "iip2 groups: largest area error %.2f %%" [expr {100.0 * $spread}]]
if {$spread == 0.0} {
    fail "every area factor is 1: this run carries no mismatch"
}

# Run the two-tone deck once a group
# Every kit library is read without its mismatch, and the group's HBTs get
# this sample's area factors back by alter, so each group keeps exactly the
# draw that it has in the full sample. The group full keeps the header as
# signoff wrote it.
set plain_header [file join $work_dir header_nominal.spice]
set header_text [read_text $header]
set stripped [regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $header_text {\1}]
write_text $plain_header $stripped

foreach group $groups {
    set members {}
    foreach device $devices {
        lassign $device name kind
        if {$group eq "hbt" || $group eq $kind
            || ($group eq "pairs" && $kind in {qa_rf qa_lo qb_rf qb_lo})} {
            lappend members $name
        }
    }
    set text $deck_text
    if {$group ne "full"} {
        set text [string map [list "\"$header\"" "\"$plain_header\""] $text]
    }
    set alters {}
    foreach name $members {
        lappend alters [format "alter @q.%s.qnpn13g2\[area\] = %.7f" $name [dict get $area $name]]
    }
    # Alters go after a "* group alters" line where the deck has one,
    # because a reset discards them.
    if {[regexp -line {^\* group alters$} $text]} {
        set body [join [list "* group alters" {*}$alters {*}$control_lines] "\n"]
        set text [regsub -line {^\* group alters$} $text $body]
    } else {
        set body [join [list .control {*}$alters {*}$control_lines] "\n"]
        set text [regsub {\.control} $text $body]
    }
    if {$extra_lines ne ""} {
        set text [regsub {\n\.control} $text "\n[join $extra_lines \n]\n.control"]
    }
    set deck [file join $work_dir group_$group.sp]
    write_text $deck $text
    puts "iip2 groups: $group, [llength $members] HBTs with their draws"
    flush stdout
    if {[catch {measure::run_ngspice $simulator $deck [file join $work_dir group_$group.log] $group} log]} {
        fail $log
    }
    if {[catch {extract::echoed $log iip2_circuit_dbm} iip2]} {
        fail "$group: $iip2"
    }
    set im2 [extract::echoed $log im2_uv]
    puts [format "iip2_%s_dbm = %.3f" $group $iip2]
    puts [format "im2_%s_uv = %.4f" $group $im2]
    flush stdout
}
