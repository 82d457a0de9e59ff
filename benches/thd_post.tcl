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
        set times [dict get $columns time]
        set values [dict get $columns vout]
        lappend lines [format "thd_%s_dbc = %.4f" $range [measure::thd_dbc $times $values 100e3]]
        lappend lines [format "hd2_%s_dbc = %.4f" $range [measure::harmonic_dbc $times $values 100e3 2]]
        lappend lines [format "hd3_%s_dbc = %.4f" $range [measure::harmonic_dbc $times $values 100e3 3]]
    }
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "thd_post: $message"
    exit 1
}
