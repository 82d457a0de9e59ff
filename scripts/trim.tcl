# Deck building and log checks for the trim bench

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {}

proc trim::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc trim::read_text {path} {
    if {![file exists $path]} {
        error "file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc trim::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace the one line matching pattern, or fail
proc trim::replace_line {text pattern replacement what} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines $pattern]
    if {[llength $hits] != 1} {
        error "expected exactly one $what line, found [llength $hits]"
    }
    return [join [lreplace $lines $hits $hits $replacement] \n]
}

# Header at the search conditions, process kept
proc trim::rewrite_header {text temp vdd} {
    set text [replace_line $text {^\s*\.temp\s} ".temp $temp" ".temp"]
    return [replace_line $text {^\s*\.param\s+vdd\s*=} ".param vdd=$vdd" ".param vdd="]
}

proc trim::set_code {text code} {
    return [replace_line $text {^\.param code=8\s*$} ".param code=$code" ".param code=8"]
}

# Inline every .include $ROOT/... with $ROOT substituted, down to any depth
proc trim::expand_includes {text root {depth 0}} {
    if {$depth > 10} {
        error "includes nested deeper than 10 levels"
    }
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+"?\$ROOT(/[^"\s]*)"?\s*$} $line -> tail]} {
            set path $root$tail
            lappend result "* begin $path"
            set inner [string trimright [read_text $path] \n]
            lappend result [expand_includes $inner $root [expr {$depth + 1}]]
            lappend result "* end $path"
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $result \n]
}

# Names of the subcircuits that a netlist defines
proc trim::subckt_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Drop the named subcircuits' definitions, or fail on one left open
proc trim::drop_subckts {text names} {
    set result {}
    set dropping ""
    foreach line [split $text \n] {
        if {$dropping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set dropping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $names} {
            set dropping $name
            lappend result "* $name comes from the netlist"
            continue
        }
        lappend result $line
    }
    if {$dropping ne ""} {
        error "subcircuit $dropping has no .ends"
    }
    return [join $result \n]
}

# Title, header, netlist, then the bench body at the given code. A cell that the netlist holds
# (integrator1 extracted) replaces its schematic copy in the included files.
# With integrator1 extracted, the 500 kHz range's operating point at ss, 27 C, 3.3 V and code 8
# found a singular matrix at a CMFB sense resistor's midpoint and failed every stepping method.
# 1 Tohm from every node to ground (shunt 1) lets it converge and moves the edge by under 0.001%.
# The model's block deck is built without it, because there it made slow_cold fail instead.
proc trim::build_deck {bench header netlist root code {shunt 1}} {
    set lines [split $bench \n]
    set title [lindex $lines 0]
    set body [set_code [join [lrange $lines 1 end] \n] $code]
    set body [expand_includes $body $root]
    set body [drop_subckts $body [subckt_names [read_text $netlist]]]
    set options [expr {$shunt ? ".option rshunt=1e12" : "* no node shunts"}]
    return [join [list $title ".include $header" ".include $netlist" $options $body] \n]
}

# Fail on an ngspice error or a stalled transient
proc trim::check_log {text where} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|error:|Fatal)} $line] || [string match "*Timestep too small*" $line]} {
            error "$where: $line"
        }
    }
}

proc trim::log_figures {text names where} {
    check_log $text $where
    if {[catch {measure::figures $text} figures]} {
        error "$where: $figures"
    }
    set result [dict create]
    foreach name $names {
        if {[catch {measure::figure $figures $name} value]} {
            error "$where: $value"
        }
        dict set result $name $value
    }
    return $result
}

# One batch run in the run folder, output kept in its log
proc trim::run_deck {folder name deck names} {
    set deckPath [file join $folder $name.sp]
    set logPath [file join $folder $name.log]
    write_text $deckPath $deck
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deckPath >& $logPath} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deckPath ($message), see $logPath"
    }
    return [log_figures [read_text $logPath] $names $logPath]
}

# Code search at 27 C and 3.3 V, the process and any mismatch of the header kept
proc trim::search {folder header netlist root} {
    set bench [read_text [file join $root benches ac.sp]]
    set searchHeader [file join $folder trim_search_header.spice]
    write_text $searchHeader [rewrite_header [read_text $header] 27 3.3]

    set errors1m {}
    set errors500k {}
    for {set code 0} {$code < 16} {incr code} {
        set deck [build_deck $bench $searchHeader $netlist $root $code]
        set figures [run_deck $folder trim_search_$code $deck {edge_dev_1m_pct edge_dev_500k_pct}]
        lappend errors1m [dict get $figures edge_dev_1m_pct]
        lappend errors500k [dict get $figures edge_dev_500k_pct]
    }
    return [measure::trim_code $errors1m $errors500k]
}
