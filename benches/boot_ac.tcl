# Edge at code 8 with the gate bootstrap working and with its inputs held, and the gate lines' pole

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts trim.tcl]

namespace eval boot {
    variable lines {vcip vcin vc1p vc1n vc2p vc2n vc3p vc3n}
    variable cells {in 1 2 3}
}

# Copy of the netlist with every msense_gateboot's vp and vn held. The cell becomes a core, and a
# wrapper of the same name, ports and parameters feeds it through 1 Gohm and 1 F a side and passes
# each instance's parameters on, so the operating point is unchanged and the lines no longer
# follow their nodes.
proc boot::hold_netlist {text} {
    set lines [split $text \n]
    set starts [lsearch -all -regexp -nocase $lines {^\s*\.subckt\s+msense_gateboot(\s|$)}]
    if {[llength $starts] != 1} {
        error "expected exactly one .subckt msense_gateboot line, found [llength $starts]"
    }
    set start [lindex $starts 0]

    # ports, then the cell's parameters with their defaults
    if {[regexp {^\s*\+} [lindex $lines [expr {$start + 1}]]]} {
        error "msense_gateboot's .subckt line continues on the next line"
    }
    set ports {}
    set parameters {}
    set forwarded {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        if {[string equal -nocase $word params:]} {
            continue
        }
        if {[regexp {^([A-Za-z_]\w*)=\S+$} $word -> name]} {
            lappend parameters $word
            lappend forwarded "$name={$name}"
        } elseif {[string first = $word] >= 0 || [llength $parameters] > 0} {
            error "msense_gateboot's .subckt line has \"$word\" where a port or name=value is expected"
        } else {
            lappend ports $word
        }
    }
    foreach port {vp vn} {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "msense_gateboot has no port $port (ports: $ports)"
        }
    }

    set end -1
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.ends(\s+(\S+))?\s*$} $line -> -> name]} {
            if {$name ne "" && ![string equal -nocase $name msense_gateboot]} {
                error "msense_gateboot ends with \".ends $name\""
            }
            set end $index
            break
        }
    }
    if {$end < 0} {
        error "msense_gateboot has no .ends line"
    }

    set lines [lreplace $lines $end $end ".ends msense_gateboot_core"]
    set lines [lreplace $lines $start $start [join [concat .subckt msense_gateboot_core $ports $parameters]]]

    set inner [lmap port $ports {
        expr {[string equal -nocase $port vp] ? "vpheld" : [string equal -nocase $port vn] ? "vnheld" : $port}
    }]
    set vss [expr {[lsearch -exact -nocase $ports vss] >= 0 ? "vss" : "0"}]
    lappend lines \
        "* bench-side hold of the gate bootstrap's inputs" \
        [join [concat .subckt msense_gateboot $ports $parameters]] \
        "rholdp vp vpheld 1G" \
        "choldp vpheld $vss 1" \
        "rholdn vn vnheld 1G" \
        "choldn vnheld $vss 1" \
        [join [concat xcore $inner msense_gateboot_core $forwarded]] \
        ".ends msense_gateboot"
    return [join $lines \n]
}

proc boot::positive {name value} {
    if {![measure::is_number $value] || $value <= 0} {
        error "$name must be a positive number, got \"$value\""
    }
    return $value
}

# 100 (f3 with the bootstrap / f3 held - 1)
proc boot::split_pct {working held} {
    positive "edge with the bootstrap working" $working
    positive "edge with the bootstrap held" $held
    return [expr {100.0 * (double($working) / $held - 1.0)}]
}

# Lowest of the lines' -3 dB points, each as name and value
proc boot::lowest_pole {poles} {
    if {[dict size $poles] == 0} {
        error "no line pole given"
    }
    set lowest {}
    dict for {name value} $poles {
        positive "line pole $name" $value
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
        }
    }
    return $lowest
}

# The figures of both runs, from their logs' figures. The units' gate capacitance alone leaves a
# held input line near 1.3% of its working gain at 100 kHz, so a held line above 10% means that
# the hold did not work. An operating point moved by more than 0.1 mV voids the comparison too.
proc boot::figures {working held} {
    variable lines
    variable cells

    foreach name [concat vc $lines] {
        set figure op_$name
        set difference [expr {[measure::figure $held $figure] - [measure::figure $working $figure]}]
        if {abs($difference) > 1e-4} {
            error "the held run's operating point moves $name by [format %.3g [expr {$difference * 1e3}]] mV"
        }
    }

    foreach cell $cells {
        set figure line_gain_$cell
        set gain [positive "working $figure" [measure::figure $working $figure]]
        set heldGain [measure::figure $held $figure]
        if {![measure::is_number $heldGain] || $heldGain > 0.1 * $gain} {
            error "line $cell still follows its inputs in the held run ($figure $heldGain against $gain)"
        }
    }

    set result [dict create]
    dict set result boot_edge_split_1m_pct \
        [split_pct [measure::figure $working edge_1m_hz] [measure::figure $held edge_1m_hz]]
    dict set result boot_edge_split_500k_pct \
        [split_pct [measure::figure $working edge_500k_hz] [measure::figure $held edge_500k_hz]]

    set poles [dict create]
    foreach cell $cells {
        dict set poles line_pole_${cell}_mhz [measure::figure $working line_pole_${cell}_mhz]
    }
    set result [dict merge $poles $result]

    dict set result line_pole_mhz [lowest_pole $poles]
    return $result
}

# Figures that each run's log must hold
proc boot::names {run} {
    variable lines
    variable cells
    set names {edge_1m_hz edge_500k_hz op_vc}
    foreach line $lines {
        lappend names op_$line
    }
    foreach cell $cells {
        lappend names line_gain_$cell
    }
    if {$run eq "working"} {
        foreach cell $cells {
            lappend names line_pole_${cell}_mhz
        }
    } elseif {$run ne "held"} {
        error "unknown run \"$run\""
    }
    return $names
}

proc boot::main {root} {
    set folder [file normalize [trim::environment SIGNOFF_DIR]]
    set header [file normalize [trim::environment SIGNOFF_HEADER]]
    set netlist [file normalize [trim::environment SIGNOFF_NETLIST]]

    set heldNetlist [file join $folder boot_ac_held_cells.spice]
    trim::write_text $heldNetlist [hold_netlist [trim::read_text $netlist]]

    set bench [trim::read_text [file join $root benches boot_ac.sp]]
    set heldBench [trim::replace_line $bench {^\.param held=0\s*$} ".param held=1" ".param held=0"]

    set deck [trim::build_deck $bench $header $netlist $root 8]
    set working [trim::run_deck $folder boot_ac_working $deck [names working]]
    set deck [trim::build_deck $heldBench $header $heldNetlist $root 8]
    set held [trim::run_deck $folder boot_ac_held $deck [names held]]

    foreach line [split [trim::read_text [file join $folder boot_ac_working.log]] \n] {
        if {[string match "*no -3 dB point*" $line]} {
            puts [string trim $line]
        }
    }
    puts "edge_1m_hz = [dict get $working edge_1m_hz]"
    puts "edge_1m_held_hz = [dict get $held edge_1m_hz]"
    puts "edge_500k_hz = [dict get $working edge_500k_hz]"
    puts "edge_500k_held_hz = [dict get $held edge_500k_hz]"
    dict for {name value} [figures $working $held] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {boot::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "boot_ac: $message"
        exit 1
    }
}
