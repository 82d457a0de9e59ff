# Output noise from 10 Hz to the part's own -3 dB edge, worst over the DC drops

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# record name and drop in mV, no drop first
set drops {noise_0 0 noise_p62 62.5 noise_p125 125 noise_m62 -62.5 noise_m125 -125}

proc column {columns name path} {
    if {![dict exists $columns $name]} {
        error "$path has no $name column"
    }
    return [dict get $columns $name]
}

proc main {drops} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "environment variable SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)

    set path [file join $folder response.dat]
    set columns [measure::read_wrdata $path]
    set edge [measure::edge_frequency [column $columns frequency $path] \
        [column $columns response_db $path] -3.0]

    set worst -1
    set lines {}
    foreach {name drop} $drops {
        set path [file join $folder $name.dat]
        set columns [measure::read_wrdata $path]
        set rms [expr {1e6 * [measure::noise_rms [column $columns frequency $path] \
            [column $columns onoise_spectrum $path] 10 $edge]}]
        if {$drop == 0} {
            set noDrop $rms
        }
        if {$rms > $worst} {
            set worst $rms
            set worstDrop $drop
        }
        lappend lines [format "noise_%s_uvrms = %.6g" [string map {noise_ drop_} $name] $rms]
    }

    puts [format "noise_uvrms = %.6g" $worst]
    puts [format "noise_no_drop_uvrms = %.6g" $noDrop]
    puts [format "noise_worst_drop_mv = %.6g" $worstDrop]
    puts [format "noise_edge_khz = %.6g" [expr {$edge / 1e3}]]
    puts [join $lines \n]
}

if {[catch {main $drops} message]} {
    puts stderr "noise_post: $message"
    exit 1
}
