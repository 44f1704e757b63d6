# SPICE netlist reading: flattened HBT terminals

namespace eval netlist {}

# join continuation lines, drop comments, fold case
proc netlist::lines {text} {
    set out {}
    foreach raw [split $text "\n"] {
        set line [string tolower [string trim $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} { error "continuation line with nothing before it" }
            lset out end "[lindex $out end] [string range $line 1 end]"
            continue
        }
        lappend out $line
    }
    return $out
}

# collect subcircuits and top-level instances
proc netlist::parse {text} {
    set subckts [dict create]
    set top {}
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set subckts $current ports $ports
                dict set subckts $current body {}
            }
            .ends { set current "" }
            x* {
                if {$current eq ""} {
                    lappend top $words
                } else {
                    dict with subckts $current { lappend body $words }
                }
            }
        }
    }
    return [list $subckts $top]
}

# split an X line into name, nodes and subcircuit
proc netlist::instance {words} {
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} break
        lappend plain $word
    }
    if {[llength $plain] < 2} { error "instance without nodes: [join $words]" }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
}

# every npn13G2 below the top level, with hierarchical node names
proc netlist::hbts {text {model npn13g2}} {
    lassign [parse $text] subckts top
    set found {}
    foreach words $top {
        walk $subckts $words "" [dict create] found $model
    }
    return $found
}

proc netlist::walk {subckts words prefix map foundVar model} {
    upvar $foundVar found
    lassign [instance $words] name nodes cell
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set full {}
    foreach node $nodes {
        if {[dict exists $map $node]} {
            lappend full [dict get $map $node]
        } elseif {$node eq "0" || $prefix eq ""} {
            lappend full $node
        } else {
            lappend full "$prefix.$node"
        }
    }
    if {$cell eq $model} {
        lassign $full collector base emitter
        lappend found [list $path $collector $base $emitter]
        return
    }
    if {![dict exists $subckts $cell]} return
    set ports [dict get $subckts $cell ports]
    if {[llength $ports] != [llength $full]} {
        error "$path: $cell has [llength $ports] ports, instance gives [llength $full]"
    }
    set inner [dict create]
    foreach port $ports node $full { dict set inner $port $node }
    foreach child [dict get $subckts $cell body] {
        walk $subckts $child $path $inner found $model
    }
}
