# Output noise from 10 Hz to 1 MHz in microvolts

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "environment variable SIGNOFF_DIR is not set"
    }
    set columns [measure::read_wrdata [file join $::env(SIGNOFF_DIR) noise.dat]]
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $columns $name]} {
            error "noise.dat has no $name column"
        }
    }
    set rms [measure::noise_rms [dict get $columns frequency] [dict get $columns onoise_spectrum] 10 1e6]
    puts [format "noise_uvrms = %.6g" [expr {$rms * 1e6}]]
}

if {[catch main message]} {
    puts stderr "noise_post: $message"
    exit 1
}
