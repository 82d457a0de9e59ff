# Row table of the datasheet, from the rows' files and a sign-off run's values

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval datasheet {
    variable corners {typical slow slow_cold fast}
}

# values.csv as a list of {row where value unit netlist}
proc datasheet::read_values {path} {
    set lines [split [string trimright [trim::read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is not row,where,value,unit,netlist"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: expected 5 fields, found [llength $fields]"
        }
        if {![string is double -strict [lindex $fields 2]]} {
            error "$path line $number: value [lindex $fields 2] is not a number"
        }
        lappend result $fields
    }
    if {[llength $result] == 0} {
        error "$path holds no values"
    }
    return $result
}

# Every [[spec]] row of the given TOML files: name -> dict of its keys
proc datasheet::read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set inSpec 0
        set current ""
        set number 0
        foreach line [split [trim::read_text $path] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                set inSpec [expr {$line eq {[[spec]]}}]
                set current ""
                continue
            }
            if {!$inSpec} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                error "$path line $number: cannot read \"$line\""
            }
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            }
            if {$key eq "name"} {
                if {[dict exists $rows $value]} {
                    error "$path line $number: row $value is defined twice"
                }
                dict set rows $value [dict create]
                set current $value
                continue
            }
            if {$current eq ""} {
                error "$path line $number: $key comes before the row's name"
            }
            dict set rows $current $key $value
        }
    }
    return $rows
}

# The value nearest to breaking the row's limits
proc datasheet::worst {values row} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    set best ""
    set bestMargin ""
    foreach value $values {
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        if {[llength $margins] == 0} {
            error "row has neither min nor max"
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$bestMargin eq "" || $margin < $bestMargin} {
            set best $value
            set bestMargin $margin
        }
    }
    return $best
}

proc datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        return "[dict get $row min]$unit or more"
    } elseif {[dict exists $row max]} {
        return "[dict get $row max]$unit or less"
    }
    error "row has neither min nor max"
}

# What a figure is simulated on, by its bench (or a cell's own configuration)
proc datasheet::netlist_source {figure configuration} {
    if {$configuration eq "msense_integrator1"} {
        return "extracted"
    }
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model {return "model"}
        amp_loop - servo_loop {return "schematic"}
        default {return "schematic, integrator1 extracted"}
    }
}

proc datasheet::format_value {value} {
    return [format %.4g $value]
}

# rst list-table of every row of one configuration
proc datasheet::table {rows values configuration} {
    variable corners
    set lines {}
    dict for {name row} $rows {
        set found {}
        set samples {}
        foreach entry $values {
            lassign $entry rowName where value
            if {$rowName ne $name} {
                continue
            }
            if {[regexp {sample} $where]} {
                lappend samples $value
            } else {
                dict set found $where $value
            }
        }
        set cells [list $name [limit_text $row]]
        foreach corner $corners {
            lappend cells [expr {[dict exists $found $corner] ? [format_value [dict get $found $corner]] : "not run"}]
        }
        if {[llength $samples] > 0} {
            lappend cells "[format_value [worst $samples $row]] (worst of [llength $samples])"
        } else {
            lappend cells ""
        }
        if {[dict size $found] == 0 && [llength $samples] == 0} {
            error "row $name has no value in the run"
        }
        set note [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true" ? ", stretch" : ""}]
        lappend cells "[netlist_source [dict get $row figure] $configuration]$note"
        lappend lines "   * - [join $cells "\n     - "]"
    }
    set header "   * - row\n     - limit\n     - [join $corners "\n     - "]\n     - mismatch\n     - source"
    return ".. list-table::\n   :header-rows: 1\n\n$header\n[join $lines \n]\n"
}

proc datasheet::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/datasheet.tcl OUTPUT RUN_DESCRIPTION BUILD_SIGNOFF_DIR"
    }
    lassign $arguments output run build
    set text "..\n   Generated by scripts/datasheet.tcl from the rows in signoff/ and the values of $run.\n   Do not edit by hand.\n\n"
    foreach {configuration files} {
        msense {signoff/msense.limits.toml signoff/msense.toml}
        msense_integrator1 {signoff/msense_integrator1.limits.toml signoff/msense_integrator1.toml}
    } {
        set rows [read_rows $files]
        set values [read_values [file join $build $configuration spec values.csv]]
        append text "Rows of $configuration, from $run.\n\n"
        append text [table $rows $values $configuration]
        append text \n
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
