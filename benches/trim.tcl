# Trim search at 27 C and 3.3 V, then the corner run at the chosen code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc main {root arguments} {
    set codeOnly 0
    foreach argument $arguments {
        if {$argument eq "--code-only"} {
            set codeOnly 1
        } else {
            error "unknown argument: $argument"
        }
    }

    set folder [file normalize [trim::environment SIGNOFF_DIR]]
    set header [file normalize [trim::environment SIGNOFF_HEADER]]
    set netlist [file normalize [trim::environment SIGNOFF_NETLIST]]
    set best [trim::search $folder $header $netlist $root searched]

    if {$codeOnly} {
        puts "code = $best"
        return
    }

    # corner run at the chosen code, which at 27 C and 3.3 V the search has already made
    set names {edge_dev_1m_pct edge_dev_500k_pct stopband_1m_db stopband_500k_db}
    set searchHeader [file join $folder trim_search_header.spice]
    if {[trim::read_text $searchHeader] eq [trim::read_text $header]} {
        set figures [dict get $searched $best]
    } else {
        set bench [trim::read_text [file join $root benches edge.sp]]
        set deck [trim::build_deck $bench $header $netlist $root $best]
        set figures [trim::run_deck $folder trim_final $deck $names]
    }
    puts "code = $best"
    puts "codes_measured = [dict size $searched]"
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}

if {[catch {main $root $argv} message]} {
    puts stderr "trim: $message"
    exit 1
}
