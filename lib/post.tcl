# Entry of a post script run by signoff

# run the script's main on SIGNOFF_DIR when the file is run, not sourced
proc post_main {label command} {
    global argv0 env
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} return
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "$label: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {{*}$command $env(SIGNOFF_DIR)} message]} {
        puts stderr "$label: $message"
        exit 1
    }
}
