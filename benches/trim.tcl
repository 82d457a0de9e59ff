# Trim search at 27 C and 3.3 V, then the corner run at the chosen code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc main {root arguments} {
    set codeOnly 0
    foreach argument $arguments {
        if {$argument eq "--code-only"} {
            set codeOnly 1
        } else {
            error "unknown argument: $argument"
        }
    }

    set folder [file normalize [environment SIGNOFF_DIR]]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set bench [trim::read_text [file join $root benches ac.sp]]

    # search header
    set searchHeader [file join $folder trim_search_header.spice]
    trim::write_text $searchHeader [trim::rewrite_header [trim::read_text $header] 27 3.3]

    # search over every code
    set edges {edge_dev_1m_pct edge_dev_500k_pct}
    set errors1m {}
    set errors500k {}
    for {set code 0} {$code < 16} {incr code} {
        set deck [trim::build_deck $bench $searchHeader $netlist $root $code]
        set figures [trim::run_deck $folder trim_search_$code $deck $edges]
        lappend errors1m [dict get $figures edge_dev_1m_pct]
        lappend errors500k [dict get $figures edge_dev_500k_pct]
    }
    set best [measure::trim_code $errors1m $errors500k]

    if {$codeOnly} {
        puts "code = $best"
        return
    }

    # corner run at the chosen code
    set names {edge_dev_1m_pct edge_dev_500k_pct stopband_1m_db stopband_500k_db}
    set deck [trim::build_deck $bench $header $netlist $root $best]
    set figures [trim::run_deck $folder trim_final $deck $names]
    puts "code = $best"
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}

if {[catch {main $root $argv} message]} {
    puts stderr "trim: $message"
    exit 1
}
