# Records too long for CI, from the model at the parameters that model bench runs wrote

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
source [file join $scripts model.tcl]
source [file join $scripts trim.tcl]

namespace eval records {
    variable levels {0.05 0.1 0.15 0.2 0.25 0.3}
    variable frequencies1m {20e3 50e3 100e3 200e3 300e3}
    variable frequencies500k {10e3 25e3 50e3 100e3 150e3}
}

proc records::write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# Compiled model in its own folder, from a bench run's parameters.txt
proc records::prepare {runFolder folder} {
    set parameterFile [file join $runFolder parameters.txt]
    file mkdir $folder
    model::compile [model::read_parameters $parameterFile] $folder
}

proc records::edge {folder code sel} {
    return [dict get [model::run $folder edge_${sel}_$code [list +edge +code=$code +sel=$sel]] edge_hz]
}

# THD at the 250 mVpp tone level's neighbours, 100 kHz, both ranges, at code 8
proc records::thd_level {folder} {
    variable levels
    set rows {}
    foreach level $levels {
        set row [list $level]
        foreach sel {0 1} {
            set figures [model::run $folder thd_${sel}_$level [list +thd=$level,100e3 +code=8 +sel=$sel]]
            lappend row [format %.2f [dict get $figures thd_dbc]]
        }
        lappend rows [join $row " "]
    }
    return $rows
}

# THD, HD2 and HD3 of a 250 mVpp tone against frequency, each range
proc records::thd_frequency {folder corner} {
    variable frequencies1m
    variable frequencies500k
    set rows {}
    foreach sel {0 1} range {1m 500k} frequencies [list $frequencies1m $frequencies500k] {
        foreach frequency $frequencies {
            set figures [model::run $folder thdf_${sel}_$frequency [list +thd=0.25,$frequency +code=8 +sel=$sel]]
            lappend rows [format "%s %s %g %.2f %.2f %.2f" $corner $range $frequency \
                [dict get $figures thd_dbc] [dict get $figures hd2_dbc] [dict get $figures hd3_dbc]]
        }
    }
    return $rows
}

# Edge errors in percent at every code, both ranges
proc records::code_errors {folder} {
    set errors1m {}
    set errors500k {}
    for {set code 0} {$code < 16} {incr code} {
        lappend errors1m [expr {([edge $folder $code 0] / 1e6 - 1) * 100}]
        lappend errors500k [expr {([edge $folder $code 1] / 5e5 - 1) * 100}]
    }
    return [list $errors1m $errors500k]
}

# The code chosen at 27 C, held over temperature, against each temperature's own best code.
# errors: temperature -> {errors1m errors500k}, percent at codes 0 to 15
proc records::trim_rows {errors} {
    set reference ""
    foreach temperature [dict keys $errors] {
        if {$temperature == 27} {
            set reference $temperature
        }
    }
    if {$reference eq ""} {
        error "no run at 27 C to choose the code from"
    }
    lassign [dict get $errors $reference] errors1m errors500k
    set held [measure::trim_code $errors1m $errors500k]
    set rows {}
    foreach temperature [lsort -real [dict keys $errors]] {
        lassign [dict get $errors $temperature] errors1m errors500k
        lappend rows [format "%g %d %.3f %.3f %d" $temperature $held \
            [lindex $errors1m $held] [lindex $errors500k $held] [measure::trim_code $errors1m $errors500k]]
    }
    return $rows
}

proc records::trim_temperature {folders} {
    set errors [dict create]
    dict for {temperature folder} $folders {
        dict set errors $temperature [code_errors $folder]
    }
    return [trim_rows $errors]
}

# Temperature of a run folder that signoff sim --at temp= named
proc records::folder_temperature {name} {
    if {![regexp {_temp_(-?[0-9]+(\.[0-9]+)?)$} $name -> temperature]} {
        error "cannot read a temperature from the folder name $name"
    }
    return $temperature
}

# rst list-table from a header line and rows of space-separated fields
proc records::rst_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set fields [split $row " "]
        lappend lines "   * - [lindex $fields 0]"
        foreach field [lrange $fields 1 end] {
            lappend lines "     - $field"
        }
    }
    return "[join $lines \n]\n"
}

# corners: spec/model/CORNER from signoff sim --out; temperatures: folders named by --at temp=
proc records::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/model_records.tcl CORNER_RUNS TEMPERATURE_RUNS OUTPUT RUN_DESCRIPTION"
    }
    lassign $arguments cornerRuns temperatureRuns output description
    file mkdir $output

    set corners {}
    foreach corner {typical slow slow_cold fast} {
        set benchRun [file join $cornerRuns $corner]
        if {![file isdirectory $benchRun]} {
            error "no model bench run at $corner in $cornerRuns"
        }
        set folder [file join $output work $corner]
        prepare $benchRun $folder
        dict set corners $corner $folder
    }

    write_table [file join $output thd_level.txt] "level_vpp thd_1m_dbc thd_500k_dbc" \
        [thd_level [dict get $corners typical]]
    set rows {}
    dict for {corner folder} $corners {
        lappend rows {*}[thd_frequency $folder $corner]
    }
    write_table [file join $output thd_frequency.txt] "corner range frequency_hz thd_dbc hd2_dbc hd3_dbc" $rows

    set temperatures [dict create 27 [dict get $corners typical]]
    foreach benchRun [glob -nocomplain -directory $temperatureRuns -type d *] {
        set temperature [folder_temperature [file tail $benchRun]]
        set folder [file join $output work temp_$temperature]
        prepare $benchRun $folder
        dict set temperatures $temperature $folder
    }
    if {[dict size $temperatures] < 2} {
        error "no model bench runs at other temperatures in $temperatureRuns"
    }
    set trimRows [trim_temperature $temperatures]
    write_table [file join $output trim_temperature.txt] \
        "temp_c code_at_27c edge_1m_pct edge_500k_pct best_code" $trimRows

    # rst of all three, for the datasheet
    set thdLevel [split [string trim [trim::read_text [file join $output thd_level.txt]]] \n]
    set thdFrequency [split [string trim [trim::read_text [file join $output thd_frequency.txt]]] \n]
    set text "..\n   Generated by scripts/model_records.tcl from the model at the parameters of $description.\n   Do not edit by hand.\n\n"
    append text "THD against the input level at 100 kHz, typical corner, code 8 (dBc):\n\n"
    append text [rst_table [lindex $thdLevel 0] [lrange $thdLevel 1 end]]\n
    append text "THD, HD2 and HD3 of a 250 mVpp input against frequency, code 8 (dBc):\n\n"
    append text [rst_table [lindex $thdFrequency 0] [lrange $thdFrequency 1 end]]\n
    append text "Edge error in percent at the code chosen at 27 C and held, typical process and 3.3 V,\n"
    append text "against the code that each temperature would choose:\n\n"
    append text [rst_table "temp_c code_at_27c edge_1m_pct edge_500k_pct best_code" $trimRows]
    trim::write_text [file join $output model_records.rst] $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
