# Priham datasheet records

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc same_number {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}
}

# Split -at "lo_amp=0.15,0.3 temp=-20" into {name {values}} pairs
proc parse_at {text} {
    set pairs {}
    foreach item $text {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> name list]} {
            fail "-at \"$item\" is not NAME=VALUE,VALUE"
        }
        set values {}
        foreach value [split $list ,] {
            if {[catch {measure::number $value " in -at $name"} number]} {
                fail $number
            }
            lappend values $number
        }
        lappend pairs [list $name $values]
    }
    return $pairs
}

# Every combination of the swept values, the last name varying fastest
proc combinations {pairs} {
    set result [list {}]
    foreach pair $pairs {
        set next {}
        foreach partial $result {
            foreach value [lindex $pair 1] {
                lappend next [concat $partial [list $value]]
            }
        }
        set result $next
    }
    return $result
}

# Parse a run folder's name: CORNER[_NAME_VALUE]...[_sample_N]
proc parse_run_name {entry corner names} {
    if {[string first $corner $entry] != 0} {
        return {}
    }
    set rest [string range $entry [string length $corner] end]
    set values {}
    foreach name $names {
        if {![regexp "^_${name}_(\[-+0-9.eE\]+)((?:_.*)?)\$" $rest -> text rest]} {
            return {}
        }
        if {[catch {measure::number $text} value]} {
            return {}
        }
        lappend values $value
    }
    set sample 0
    if {$rest ne "" && ![regexp {^_sample_([0-9]+)$} $rest -> sample]} {
        return {}
    }
    return [list $values [scan $sample %d]]
}

# Read the settings a run was simulated with from its deck
proc deck_settings {run} {
    set deck ""
    foreach name {run.sp header.spice} {
        if {[file exists [file join $run $name]]} {
            set deck [file join $run $name]
            break
        }
    }
    if {$deck eq ""} {
        fail "$run: no deck (run.sp or header.spice) to read the run's settings from"
    }
    set settings [dict create]
    foreach line [split [read_file $deck] "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.temp\s+(\S+)} $line -> value]} {
            dict set settings temp $value
        } elseif {[regexp -nocase {^\.options?\s+(.*)$} $line -> rest]} {
            if {[regexp -nocase {seed\s*=\s*([0-9]+)} $rest -> value]} {
                dict set settings seed $value
            }
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            foreach {all name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|\S+)} $rest] {
                dict set settings [string tolower $name] $value
            }
        }
    }
    return [list $deck $settings]
}

# List the cells a run simulated from their layout
proc extracted_cells {run} {
    set path [file join $run cells.spice]
    if {![file exists $path]} {
        return "unknown"
    }
    set cells {}
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^\*\s+(\S+), extracted} $line -> cell]} {
            lappend cells $cell
        }
    }
    return [lsort $cells]
}

# Collect the "name = value" figures of one run
proc run_figures {run} {
    set logs {}
    foreach name {run.log post.log command.log} {
        set path [file join $run $name]
        if {[file exists $path]} {
            lappend logs $path
        }
    }
    if {![file exists [file join $run run.log]] && ![file exists [file join $run command.log]]} {
        fail "$run: missing run.log (or command.log of a command bench)"
    }
    set figures [dict create]
    foreach path $logs {
        set number 0
        foreach line [split [read_file $path] "\n"] {
            incr number
            if {[regexp {^Error\M} $line]} {
                fail "$path line $number: the simulator reported \"[string trim $line]\""
            }
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
                dict lappend figures $name [list [string trim $value] "$path line $number"]
            }
        }
    }
    return $figures
}

proc figure_value {figures name run} {
    if {![dict exists $figures $name]} {
        fail "$run: figure $name not found in its logs"
    }
    set entries [dict get $figures $name]
    if {[llength $entries] > 1} {
        fail "$run: figure $name printed [llength $entries] times ([join [lmap entry $entries {lindex $entry 1}] {, }])"
    }
    lassign [lindex $entries 0] text where
    if {[catch {measure::number $text " for $name in $where"} value]} {
        fail $value
    }
    return $text
}

proc column_title {name} {
    switch -- $name {
        temp {return temp_c}
        vdd {return vdd_v}
        default {return $name}
    }
}

# Read the command line
# The -corners, -at and -samples in force when a folder is named give the
# runs expected in FOLDER/spec/BENCH, so one record can join several runs.
set usage {usage: tclsh records/records.tcl -out FILE -bench BENCH -figures "NAME ..." [-columns "temp lo_amp ..."] [-generator TEXT] [-config FILE] {[-corners "tt slow"] [-at "NAME=VALUE,VALUE ..."] [-samples N] FOLDER}...}
set options [dict create -out "" -bench "" -figures "" -columns "" -generator "make records" -config ""]
set corners {tt}
set at {}
set samples 0
set folders {}
set index 0
while {$index < [llength $argv]} {
    set word [lindex $argv $index]
    if {[string index $word 0] eq "-"} {
        if {$index + 1 >= [llength $argv]} {
            fail "$word needs a value"
        }
        set value [lindex $argv [incr index]]
        switch -- $word {
            -corners {set corners [split [string map {, " "} $value]]}
            -at {set at [parse_at $value]}
            -samples {
                if {![string is integer -strict $value] || $value < 0} {
                    fail "-samples \"$value\" is not a count"
                }
                set samples $value
            }
            default {
                if {![dict exists $options $word]} {
                    fail "unknown option $word"
                }
                dict set options $word $value
            }
        }
    } else {
        lappend folders [list $word [lsearch -all -inline -not $corners {}] $at $samples]
    }
    incr index
}
foreach key {-out -bench -figures} {
    if {[dict get $options $key] eq ""} {
        fail "$key is required\n$usage"
    }
}
if {[llength $folders] == 0} {
    fail "no run folder given\n$usage"
}
set bench [dict get $options -bench]
set figure_names [dict get $options -figures]
set column_names [dict get $options -columns]
set with_samples [expr {[llength [lsearch -all -not -exact [lmap folder $folders {lindex $folder 3}] 0]] > 0}]

# Gather the expected runs
set rows {}
set described {}
set netlists {}
foreach folder $folders {
    lassign $folder path folder_corners folder_at folder_samples
    set bench_dir [file join $path spec $bench]
    if {![file isdirectory $bench_dir]} {
        fail "missing $bench_dir (no $bench runs in $path)"
    }
    set names [lmap pair $folder_at {lindex $pair 0}]
    set entries [glob -nocomplain -tails -types d -directory $bench_dir *]
    puts "records: $bench_dir, [llength $entries] run folders"

    set sample_list {0}
    if {$folder_samples > 0} {
        set sample_list {}
        for {set sample 1} {$sample <= $folder_samples} {incr sample} {
            lappend sample_list $sample
        }
    }
    set description "$bench [join $folder_corners ,]"
    foreach pair $folder_at {
        append description " [lindex $pair 0]=[join [lmap value [lindex $pair 1] {format %g $value}] ,]"
    }
    if {$folder_samples > 0} {
        append description " samples 1 to $folder_samples"
    }
    lappend described "$description ($path)"

    foreach corner $folder_corners {
        foreach combination [combinations $folder_at] {
            foreach sample $sample_list {
                set found {}
                foreach entry $entries {
                    set parsed [parse_run_name $entry $corner $names]
                    if {$parsed eq ""} {
                        continue
                    }
                    lassign $parsed values entry_sample
                    if {$entry_sample != $sample} {
                        continue
                    }
                    set match 1
                    foreach value $values wanted $combination {
                        if {![same_number $value $wanted]} {
                            set match 0
                        }
                    }
                    if {$match} {
                        lappend found $entry
                    }
                }
                set label "$corner[join [lmap name $names value $combination {string cat " $name=$value"}] {}][expr {$sample ? " sample $sample" : ""}]"
                if {[llength $found] == 0} {
                    fail "missing run $label of $bench in $bench_dir"
                }
                if {[llength $found] > 1} {
                    fail "run $label of $bench matches [join $found {, }] in $bench_dir"
                }
                set run [file join $bench_dir [lindex $found 0]]

                # check that the deck was simulated at the swept values
                lassign [deck_settings $run] deck settings
                foreach name $names wanted $combination {
                    set key [string tolower $name]
                    if {![dict exists $settings $key]} {
                        fail "$deck sets no $name, though the run sweeps it"
                    }
                    set text [dict get $settings $key]
                    if {[catch {measure::number $text} simulated] || ![same_number $simulated $wanted]} {
                        fail "$deck simulates $name=$text, not $wanted"
                    }
                }

                set row [list $corner]
                if {$with_samples} {
                    lappend row $sample
                }
                foreach name $column_names {
                    set key [string tolower $name]
                    if {![dict exists $settings $key]} {
                        fail "$deck gives no $name for the column of that name"
                    }
                    set text [dict get $settings $key]
                    if {![catch {measure::number $text} value]} {
                        set text [format %g $value]
                    }
                    lappend row $text
                }
                set cells [extracted_cells $run]
                if {$netlists eq ""} {
                    set netlists [list $cells $run]
                } elseif {[lindex $netlists 0] ne $cells} {
                    fail "$run simulated other netlists ([join $cells {, }] extracted) than [lindex $netlists 1]"
                }
                set figures [run_figures $run]
                foreach name $figure_names {
                    lappend row [figure_value $figures $name $run]
                }
                lappend rows $row
            }
        }
    }
}

# Write the record
set header [list corner]
if {$with_samples} {
    lappend header sample
}
foreach name $column_names {
    lappend header [column_title $name]
}
lappend header {*}$figure_names

set source "signoff runs"
if {[dict get $options -config] ne ""} {
    append source " of [dict get $options -config]"
}
set out [dict get $options -out]
file mkdir [file dirname $out]
set temporary $out.part
set channel [open $temporary w]
puts $channel "# generated by [dict get $options -generator] (records/records.tcl) from $source: [join $described {; }]; do not edit"
set cells [lindex $netlists 0]
if {$cells eq "unknown"} {
    puts $channel "# netlists: the runs keep no cells.spice"
} elseif {[llength $cells] == 0} {
    puts $channel "# netlists: every cell from its schematic"
} else {
    puts $channel "# netlists: [join $cells {, }] extracted from the layout, every other cell from its schematic"
}
puts $channel [join $header ,]
foreach row $rows {
    puts $channel [join $row ,]
}
close $channel
file rename -force $temporary $out
puts "records: wrote $out, [llength $rows] runs"
