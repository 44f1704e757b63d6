# Port figures record

# usage: tclsh records/ports.tcl RUNS RECORD
# RUNS is the --out folder of the ports runs; RECORD is the CSV to write.

set corners {tt slow fast}

# figure, bench, unit, LO state, description
set figures {
    {rf_r_ohm rf_port ohm on "RF input resistance, series, RFP to RFN, 2.441 GHz"}
    {rf_x_ohm rf_port ohm on "RF input reactance, series, RFP to RFN, 2.441 GHz"}
    {rf_rp_ohm rf_port ohm on "RF input resistance, parallel equivalent"}
    {rf_cp_ff rf_port fF on "RF input capacitance, parallel equivalent"}
    {rf_return_loss_db rf_port dB on "RF return loss against 100 ohm differential"}
    {rf_pin_amplitude_mv rf_port mV on "RF pin amplitude for the -40 dBm tone (8.94 mV peak EMF)"}
    {rf_source_current_ua rf_port uA on "RF source current amplitude, peak, 2.441 GHz"}
    {rf_leak_share_pct rf_port % on "2LO leakage and even-order products against the tone, taken out by the antiphase runs"}
    {rf_r_lo_off_ohm rf_port ohm off "RF input resistance, series, small signal at the operating point"}
    {rf_x_lo_off_ohm rf_port ohm off "RF input reactance, series, small signal at the operating point"}
    {lo_r_ohm rf_port ohm on "LO port resistance, series, LOP to LON, fundamental at 0.6 V peak differential EMF"}
    {lo_x_ohm rf_port ohm on "LO port reactance, series, fundamental, large signal"}
    {lo_return_loss_db rf_port dB on "LO port return loss against 100 ohm differential, large signal"}
    {lo_port_amplitude_mv rf_port mV on "LO port amplitude, peak differential, fundamental"}
    {lo_source_current_ma rf_port mA on "LO source current amplitude, peak differential, fundamental"}
    {if_cm_v if_port V off "IF output common mode, operating point"}
    {if_offset_mv if_port mV off "IF output offset IFP less IFN, code 100000, no mismatch"}
    {if_cm_lo_on_v rf_port V on "IF output common mode, mean over 25 to 44 ns"}
    {if_cm_drift_uv rf_port uV on "IF common mode drift, second half of that record less the first"}
    {zout_r_100k_ohm if_port ohm off "IF buffer differential output resistance, 100 kHz"}
    {zout_x_100k_ohm if_port ohm off "IF buffer differential output reactance, 100 kHz"}
    {zout_r_1m_ohm if_port ohm off "IF buffer differential output resistance, 1 MHz"}
    {zout_x_1m_ohm if_port ohm off "IF buffer differential output reactance, 1 MHz"}
    {zout_loaded_1m_ohm if_port ohm off "IF differential output impedance magnitude with the 10 kohm and 2 x 2 pF load, 1 MHz"}
    {rfp_dc_v rf_port V on "RFP DC level, mean over 24 LO periods"}
    {rfn_dc_v rf_port V on "RFN DC level, mean over 24 LO periods"}
    {lo_rf_dc_mv rf_port mV on "LO node less the RF pins' common mode, DC"}
    {lo_rf_dc_drift_uv rf_port uV on "drift of that difference, second half of the record less the first"}
    {rfp_base_ua rf_port uA on "DC base current drawn at RFP"}
    {rfn_base_ua rf_port uA on "DC base current drawn at RFN"}
    {source_dc_ua rf_port uA on "DC current from the floating RF source into RFP and out of RFN"}
    {tap_ohm rf_port ohm - "centre tap resistance, each pin to RFB (rppd 1 x 8 um)"}
    {cm_r_in_ohm rf_port ohm on "common-mode resistance of the pins against the LO node, current into the pins"}
    {cm_r_out_ohm rf_port ohm on "common-mode resistance of the pins against the LO node, current out of the pins"}
    {cm_inject_max_ua rf_port uA on "common-mode current the source may inject, both pins together, for 5 mV against the LO node"}
    {cm_draw_max_ua rf_port uA on "common-mode current the source may draw, both pins together, for 5 mV against the LO node"}
}

proc fail {message} {
    puts stderr "ports_record: $message"
    exit 1
}

# read every "name = value" line of one run.log
proc read_figures {path} {
    if {![file exists $path]} { fail "missing run log $path" }
    set handle [open $path]
    set values [dict create]
    while {[gets $handle line] >= 0} {
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            close $handle
            fail "$path: cannot parse '$line'"
        }
        if {[dict exists $values $name]} {
            close $handle
            fail "$path: $name printed twice"
        }
        dict set values $name $value
    }
    close $handle
    return $values
}

if {[llength $argv] != 2} { fail "usage: tclsh records/ports.tcl RUNS RECORD" }
lassign $argv runs record

# collect each bench at each corner
set logs [dict create]
foreach figure $figures {
    set bench [lindex $figure 1]
    foreach corner $corners {
        if {[dict exists $logs $bench,$corner]} continue
        set path [file join $runs spec $bench $corner run.log]
        puts "reading $path"
        dict set logs $bench,$corner [read_figures $path]
    }
}

# one row per figure, with its spread over the corners
set rows {}
foreach figure $figures {
    lassign $figure name bench unit lo about
    set values {}
    foreach corner $corners {
        set found [dict get $logs $bench,$corner]
        if {![dict exists $found $name]} { fail "$name missing from $bench at $corner" }
        lappend values [format %.4g [dict get $found $name]]
    }
    set sorted [lsort -real $values]
    lappend rows [list $name $unit {*}$values [lindex $sorted 0] [lindex $sorted end] \
        $bench $lo "\"$about\""]
}

# write the record
file mkdir [file dirname $record]
set handle [open $record w]
puts $handle "# generated by make ports (records/ports.tcl) from signoff sim runs of benches/ports/ports.toml; do not edit"
puts $handle "# one run per corner, no mismatch sample; core extracted from its layout, limiter, bias and IF buffer schematics"
puts $handle "figure,unit,tt,slow,fast,min,max,bench,lo,description"
foreach row $rows { puts $handle [join $row ,] }
close $handle
puts "wrote $record, [llength $rows] figures at [llength $corners] corners"
