# Real-number model of msense_channel: parameter files, compile and runs in Icarus

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # every one of these must be in a parameter file
    variable required {
        TAU1_1M TAU2_1M TAU3_1M TAU1_500K TAU2_500K TAU3_500K
        POLE1_1M POLE2_1M POLE3_1M POLE1_500K POLE2_500K POLE3_500K
        DAC_FIXED DAC_BIT0 DAC_BIT1 DAC_BIT2 DAC_BIT3
        VREF_NOM IREF_NOM NOISE_DENSITY GAIN_NOISE UNIT_CUBIC TRACK_HZ UNIT_OVERDRIVE SUPPLY_CURRENT
    }
    variable optional {STEP SEED NOISE_ON}

    # Figures that each testbench mode must print. A hold run prints the model's own errors on
    # purpose, so it is judged from run_log rather than run.
    variable modeFigures {
        edge {edge_hz gain_100k}
        noise {noise_vrms dr_db}
        thd {thd_dbc hd2_dbc hd3_dbc gain_fundamental}
        hold {hold_change_v resume_change_v}
        brownout {on_current_a off_current_a off_output_v resumed_output_v}
    }
}

# NAME value lines, # comments
proc model::read_parameters {path} {
    variable required
    variable optional
    if {![file exists $path]} {
        error "model parameters: $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set parameters [dict create]
    set lineOf [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "model parameters: $path line $number: expected NAME value, got \"$line\""
        }
        lassign $fields name value
        if {$name ni $required && $name ni $optional} {
            error "model parameters: $path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "model parameters: $path line $number: $name repeated (first on line [dict get $lineOf $name])"
        }
        check_value $name $value "$path line $number"
        dict set parameters $name $value
        dict set lineOf $name $number
    }

    set missing {}
    foreach name $required {
        if {![dict exists $parameters $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "model parameters: $path lacks [join $missing {, }]"
    }
    return $parameters
}

proc model::check_value {name value where} {
    switch -- $name {
        SEED {
            if {![regexp {^[-+]?[0-9]+$} $value] || abs($value) > 2147483647} {
                error "model parameters: $where: $name must be a whole number, got \"$value\""
            }
        }
        NOISE_ON {
            if {$value ni {0 1}} {
                error "model parameters: $where: $name must be 0 or 1, got \"$value\""
            }
        }
        default {
            if {![measure::is_number $value]} {
                error "model parameters: $where: $name is not a number: \"$value\""
            }
        }
    }
}

# Compiles the model and its testbench into folder/model.vvp. Names left out keep the model's
# sentinel, so the model stops at time zero and names them.
proc model::compile {parameters folder} {
    variable root
    variable required
    variable optional
    file mkdir $folder

    set options {}
    dict for {name value} $parameters {
        if {$name ni $required && $name ni $optional} {
            error "model compile: unknown parameter $name"
        }
        check_value $name $value compile
        # Verilog takes neither ".5" nor "5.", so reals go in exponent form
        if {$name in {SEED NOISE_ON}} {
            lappend options -Pmsense_channel_tb.$name=[expr {int($value)}]
        } else {
            lappend options -Pmsense_channel_tb.$name=[format %.17e $value]
        }
    }

    set vvp [file join $folder model.vvp]
    file delete $vvp
    set sources [list [file join $root model msense_channel.sv] [file join $root model msense_channel_tb.sv]]
    set failed [catch {exec iverilog -g2012 -s msense_channel_tb -o $vvp {*}$options {*}$sources 2>@1} output]
    set channel [open [file join $folder compile.log] w]
    puts $channel $output
    close $channel
    if {$failed || ![file exists $vvp]} {
        error "model compile: iverilog failed in $folder: $output"
    }
    return $vvp
}

# Runs the compiled testbench and returns its exit status and log, judging neither
proc model::run_log {folder name plusargs} {
    set vvp [file join $folder model.vvp]
    if {![file exists $vvp]} {
        error "model run $name: $vvp not found, compile first"
    }
    set log [file join $folder $name.log]
    set status 0
    if {[catch {exec vvp -n $vvp {*}$plusargs >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            error "model run $name: vvp did not run: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [list $status $text]
}

# Mode of a run from its plusargs
proc model::mode {plusargs} {
    variable modeFigures
    foreach argument $plusargs {
        if {[regexp {^\+(edge|noise|brownout)(=.*)?$} $argument -> mode]} {
            return $mode
        }
        if {[regexp {^\+(thd|hold)=} $argument -> mode]} {
            return $mode
        }
    }
    error "model run: no mode among \"$plusargs\", expected one of [join [dict keys $modeFigures] {, }]"
}

# Figures of a finished run; any error, fatal or missing figure fails it
proc model::log_figures {status text mode name} {
    variable modeFigures
    foreach line [split $text \n] {
        if {[regexp {^(ERROR|FATAL)} $line]} {
            error "model run $name: $line"
        }
    }
    if {$status != 0} {
        error "model run $name: vvp exited with status $status"
    }
    set figures [measure::figures $text]
    foreach figure [dict get $modeFigures $mode] {
        measure::figure $figures $figure
    }
    return $figures
}

# Runs a mode with its plusargs (+code=N +sel=0|1 among them) and returns its figures
proc model::run {folder name plusargs} {
    set mode [mode $plusargs]
    lassign [run_log $folder $name $plusargs] status text
    return [log_figures $status $text $mode $name]
}
