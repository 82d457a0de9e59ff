# Test helpers shared by the test files; each sets ::cases before it calls case

set testsPassed 0
set testsFailed 0

proc report {name ok detail} {
    if {$ok} {
        incr ::testsPassed
        puts "$name: PASS"
    } else {
        incr ::testsFailed
        puts "$name: FAIL ($detail)"
    }
}

# script must return true
proc check {name script} {
    if {[catch {uplevel #0 $script} result]} {
        report $name 0 "raised: $result"
    } elseif {![string is boolean -strict $result]} {
        report $name 0 "returned $result"
    } else {
        report $name $result "returned $result"
    }
}

# script must raise an error whose message matches pattern
proc fails {name script pattern} {
    if {![catch {uplevel #0 $script} result]} {
        report $name 0 "no error, returned $result"
    } elseif {![regexp -nocase -- $pattern $result]} {
        report $name 0 "unexpected message: $result"
    } else {
        report $name 1 ""
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc case {name} {
    return [file join $::cases $name]
}

# ngspice wrdata record with a header of names, one column a list
proc write_wrdata {path names columns} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-17s $name}] { }]"
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel " [join [lmap column $columns {format %.10e [lindex $column $i]}] {  }] "
    }
    close $channel
}
