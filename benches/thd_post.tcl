# THD of both ranges from the linearized differential output

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "environment variable SIGNOFF_DIR is not set"
    }
    set lines {}
    foreach range {1m 500k} {
        set columns [measure::read_wrdata [file join $::env(SIGNOFF_DIR) thd_$range.dat]]
        foreach name {time vout} {
            if {![dict exists $columns $name]} {
                error "thd_$range.dat has no $name column"
            }
        }
        set thd [measure::thd_dbc [dict get $columns time] [dict get $columns vout] 100e3]
        lappend lines [format "thd_%s_dbc = %.4f" $range $thd]
    }
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "thd_post: $message"
    exit 1
}
