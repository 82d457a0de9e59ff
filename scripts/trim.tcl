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

# Header at the search conditions, process kept. The part is trimmed once in production, at the
# nominal rail, and then used on whatever rail it senses, so the search holds the rail at 1.2 V
# whatever the run's rail is (a row's at = {vrail = ...}); the corner run then uses the run's rail.
proc trim::rewrite_header {text temp vdd {vrail 1.2}} {
    set text [replace_line $text {^\s*\.temp\s} ".temp $temp" ".temp"]
    set text [replace_line $text {^\s*\.param\s+vrail\s*=} ".param vrail=$vrail" ".param vrail="]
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

# msense_trimdac's nominal servo current, fixed part plus code times the LSB, in units of iin. The
# search only predicts from it, so a part whose steps differ costs more runs but picks the same code.
namespace eval trim {
    variable dacFixed 0.838
    variable dacStep 0.0201
}

# Edge errors at every code, scaled from the errors measured at one code by the servo current
proc trim::predict {code pair} {
    variable dacFixed
    variable dacStep
    set result [dict create]
    set base [expr {$dacFixed + $dacStep * $code}]
    for {set other 0} {$other < 16} {incr other} {
        set scale [expr {($dacFixed + $dacStep * $other) / $base}]
        dict set result $other [lmap error $pair {expr {((1 + $error / 100.0) * $scale - 1) * 100}}]
    }
    return $result
}

# The next code to measure, or -1 once the best code is bracketed. measured maps code to
# {1 MHz error, 500 kHz error}, both in %. Every range's edge rises with the code, so only the
# neighbour that shrinks the larger error can do better than the best code measured so far.
proc trim::next_code {measured} {
    if {[dict size $measured] == 0} {
        return 8
    }
    set best [measure::best_code $measured]
    lassign [dict get $measured $best] error1m error500k
    set worst [expr {max(abs($error1m), abs($error500k))}]
    set up [expr {($error1m < 0 && -$error1m == $worst) || ($error500k < 0 && -$error500k == $worst)}]
    set down [expr {($error1m > 0 && $error1m == $worst) || ($error500k > 0 && $error500k == $worst)}]
    if {$up == $down} {
        return -1
    }
    set step [expr {$up ? 1 : -1}]
    set next [expr {$best + $step}]
    if {$next < 0 || $next > 15 || [dict exists $measured $next]} {
        return -1
    }

    # jump towards the predicted code, short of any code already measured
    set target [measure::best_code [predict $best [dict get $measured $best]]]
    while {($target - $next) * $step > 0 && ![dict exists $measured [expr {$next + $step}]]} {
        incr next $step
    }
    return $next
}

# Both ranges' errors must rise with the code across the codes measured
proc trim::monotonic {measured} {
    set previous {}
    foreach code [lsort -integer [dict keys $measured]] {
        set pair [dict get $measured $code]
        if {$previous ne ""} {
            foreach before $previous after $pair {
                if {$after <= $before} {
                    return 0
                }
            }
        }
        set previous $pair
    }
    return 1
}

# Search with a command that measures one code and returns its {1 MHz, 500 kHz} errors. Returns
# the best code and the errors of every code measured. A part whose edges do not rise with the
# code is measured at every code, as the bracket would not hold there.
proc trim::search_codes {measure} {
    set measured [dict create]
    for {set count 0} {$count < 16} {incr count} {
        set code [next_code $measured]
        if {$code < 0} {
            break
        }
        dict set measured $code [{*}$measure $code]
    }
    if {![monotonic $measured]} {
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $measured $code]} {
                dict set measured $code [{*}$measure $code]
            }
        }
    }
    return [list [measure::best_code $measured] $measured]
}

# One code of the search deck, its figures kept in the caller's dict
proc trim::measure_code {folder bench header netlist root figuresVar code} {
    upvar #0 $figuresVar all
    set deck [build_deck $bench $header $netlist $root $code]
    set names {edge_dev_1m_pct edge_dev_500k_pct stopband_1m_db stopband_500k_db}
    set figures [run_deck $folder trim_search_$code $deck $names]
    dict set all $code $figures
    return [list [dict get $figures edge_dev_1m_pct] [dict get $figures edge_dev_500k_pct]]
}

# Code search at 27 C, 3.3 V and the nominal 1.2 V rail, the process and any mismatch of the header kept. The deck is
# ac.sp's edge and stopband part alone. figuresVar, when given, receives every measured code's
# figures.
proc trim::search {folder header netlist root {figuresVar ""}} {
    set bench [read_text [file join $root benches edge.sp]]
    set searchHeader [file join $folder trim_search_header.spice]
    write_text $searchHeader [rewrite_header [read_text $header] 27 3.3 1.2]

    set ::trim::searchFigures [dict create]
    lassign [search_codes [list trim::measure_code $folder $bench $searchHeader $netlist $root \
        ::trim::searchFigures]] best measured
    if {$figuresVar ne ""} {
        upvar 1 $figuresVar figures
        set figures $::trim::searchFigures
    }
    return $best
}
