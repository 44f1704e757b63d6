# Vce and Vbc of every HBT, from the vce bench's node dumps

source [file join [file dirname [info script]] .. .. lib netlist.tcl]
source [file join [file dirname [info script]] .. .. lib post.tcl]

namespace eval vce {}

# read a wrdata dump with a header of vector names
proc vce::read_dump {path} {
    if {![file exists $path]} { error "missing node dump $path" }
    set handle [open $path]
    set header [gets $handle]
    set names {}
    foreach word [regexp -all -inline {\S+} $header] {
        regexp {^v\((.*)\)$} $word -> word
        set word [string tolower $word]
        # linearize can repeat the scale; keep the first of any name
        if {$word in $names} { set word "#duplicate[llength $names]" }
        lappend names $word
    }
    if {[llength $names] < 2} { close $handle; error "$path: no header" }
    set columns [dict create]
    set count 0
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != [llength $names]} {
            close $handle
            error "$path: line [expr {$count + 2}] has [llength $values] values, header has [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $handle
                error "$path: bad value '$value' for $name"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    close $handle
    if {$count == 0} { error "$path: no data" }
    return $columns
}

# voltage of a node over time; ground is zero
proc vce::node {columns node length} {
    if {$node eq "0"} { return [lrepeat $length 0.0] }
    if {![dict exists $columns $node]} { error "node $node not in the dump" }
    return [dict get $columns $node]
}

# worst Vce and Vbc of each HBT over all dumps
proc vce::extremes {hbts dumps} {
    set result [dict create]
    foreach columns $dumps {
        set length [llength [lindex [dict values $columns] 0]]
        foreach hbt $hbts {
            lassign $hbt path collector base emitter
            set vc [node $columns $collector $length]
            set vb [node $columns $base $length]
            set ve [node $columns $emitter $length]
            set vce_max -1e9
            set vbc_max -1e9
            foreach c $vc b $vb e $ve {
                set vce_max [expr {max($vce_max, $c - $e)}]
                set vbc_max [expr {max($vbc_max, $b - $c)}]
            }
            if {[dict exists $result $path]} {
                lassign [dict get $result $path] old_vce old_vbc
                set vce_max [expr {max($vce_max, $old_vce)}]
                set vbc_max [expr {max($vbc_max, $old_vbc)}]
            }
            dict set result $path [list $vce_max $vbc_max]
        }
    }
    return $result
}

# largest of one column, with the device that has it
proc vce::worst {extremes index} {
    if {[dict size $extremes] == 0} { error "no HBT found" }
    set best_path ""
    set best -1e9
    dict for {path values} $extremes {
        set value [lindex $values $index]
        if {$best_path eq "" || $value > $best} {
            set best $value
            set best_path $path
        }
    }
    return [list $best_path $best]
}

proc vce::main {dir} {
    set text ""
    foreach name {cells.spice run.sp} {
        set path [file join $dir $name]
        if {![file exists $path]} { error "missing $path" }
        set handle [open $path]
        append text [read $handle] "\n"
        close $handle
    }
    set hbts [netlist::hbts $text]
    if {[llength $hbts] == 0} { error "no npn13G2 in the netlist" }
    puts "vce: [llength $hbts] HBTs in the netlist"

    set files [lsort [glob -nocomplain -directory $dir nodes_*.txt]]
    if {[llength $files] == 0} { error "no node dumps in $dir" }
    set dumps {}
    foreach path $files {
        puts "vce: reading [file tail $path]"
        lappend dumps [read_dump $path]
    }
    set extremes [extremes $hbts $dumps]

    set listing [open [file join $dir hbt_listing.txt] w]
    puts $listing "# device vce_max_v vbc_max_v"
    dict for {path values} $extremes {
        puts $listing [format "%s %.4f %.4f" $path {*}$values]
    }
    close $listing

    lassign [worst $extremes 0] vce_path vce_value
    lassign [worst $extremes 1] vbc_path vbc_value
    puts "vce: largest Vce on $vce_path, largest Vbc on $vbc_path (listing in hbt_listing.txt)"
    puts [format "vce_max_v = %.4f" $vce_value]
    puts [format "vbc_max_v = %.4f" $vbc_value]
}

post_main {vce} vce::main
