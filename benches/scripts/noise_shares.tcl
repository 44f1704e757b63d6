# Output noise shares by block, from a .noise listing

source [file join [file dirname [info script]] .. .. lib post.tcl]

namespace eval shares {}

# device totals from the lines of `print all` in a noise plot
proc shares::read_listing {path} {
    if {![file exists $path]} { error "missing noise listing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set total ""
    set entries [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S[^=]*?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: cannot read \"$line\""
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: bad value \"$value\" for $name"
        }
        if {$name eq "onoise_spectrum"} {
            set total $value
            continue
        }
        if {![string match onoise_* $name]} continue
        dict set entries [string range $name 7 end] $value
    }

    # keep device totals: a part is named after its device, then _ and the part
    set devices [dict create]
    dict for {name value} $entries {
        set dot [string last . $name]
        set part 0
        set position $dot
        while {[set position [string first _ $name [expr {$position + 1}]]] >= 0} {
            if {[dict exists $entries [string range $name 0 [expr {$position - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} { dict set devices $name $value }
    }
    if {$total eq ""} { error "$path: no onoise_spectrum" }
    if {[dict size $devices] == 0} { error "$path: no device contributions" }
    return [list $total $devices]
}

# the block a device belongs to: a block of the IP, a core sub-block, or the bench
proc shares::block {device} {
    set parts [split $device .]
    if {[llength $parts] == 1} { return "bench:$device" }
    set path [lrange $parts 1 end-1]
    if {[lindex $path 0] ne "xdut"} { return "bench:[join $path .]" }
    set depth [expr {[lindex $path 1] eq "xcore" ? 3 : 2}]
    return [join [lrange $path 0 [expr {$depth - 1}]] .]
}

proc shares::group {devices} {
    set groups [dict create]
    dict for {device value} $devices {
        set name [block $device]
        set old [expr {[dict exists $groups $name] ? [dict get $groups $name] : 0.0}]
        dict set groups $name [expr {$old + $value}]
    }
    return $groups
}

proc shares::main {dir} {
    lassign [read_listing [file join $dir noise_shares.txt]] total devices
    set groups [group $devices]
    set sum 0.0
    dict for {name value} $groups { set sum [expr {$sum + $value}] }
    if {abs($sum - $total) > 0.02 * $total} {
        error [format "the contributions add up to %.4g, the total is %.4g" $sum $total]
    }
    puts "noise shares at 1 MHz, LO node held at the RF-side DC (estimate from .noise):"
    foreach {name value} [lsort -stride 2 -index 1 -real -decreasing $groups] {
        if {$value < 1e-4 * $total} continue
        puts [format "  %-28s %6.2f %%" $name [expr {100.0 * $value / $total}]]
    }
    set taps 0.0
    set source 0.0
    dict for {name value} $groups {
        if {[string match xdut.xrtap_* $name]} { set taps [expr {$taps + $value}] }
        if {$name in {bench:rrfp bench:rrfn}} { set source [expr {$source + $value}] }
    }
    puts [format "tap_share_pct = %.3f" [expr {100.0 * $taps / $total}]]
    puts [format "source_share_pct = %.3f" [expr {100.0 * $source / $total}]]
}

post_main {noise shares} shares::main
