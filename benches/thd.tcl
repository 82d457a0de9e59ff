# THD at the part's trimmed code, or at code 8 for a mismatch sample at the typical corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc main {root} {
    set folder [file normalize [trim::environment SIGNOFF_DIR]]
    set header [file normalize [trim::environment SIGNOFF_HEADER]]
    set netlist [file normalize [trim::environment SIGNOFF_NETLIST]]

    # A trimmed part runs at the code its own search picks, and the cold and fast corners pick
    # the codes where linearity is worst. Mismatch samples at the typical corner stay at code 8,
    # and samples at any other corner are trimmed like a corner run.
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {$seed ne "" && [trim::environment SIGNOFF_CORNER] eq "typical"} {
        set code 8
    } else {
        set code [trim::search $folder $header $netlist $root]
    }

    set bench [trim::read_text [file join $root benches thd.sp]]
    set deck [trim::build_deck $bench $header $netlist $root $code]

    # A level sweep (--at itone=A) puts its value in the header, where the deck's own default
    # would override it, so the default line takes the header's value.
    if {[regexp -line {^\s*\.param\s+itone\s*=\s*(\S+)\s*$} [trim::read_text $header] -> tone]} {
        set deck [trim::replace_line $deck {^\.param itone=12\.5\s*$} ".param itone=$tone" ".param itone=12.5"]
    }
    set names {line_offset_mv line_margin_1m_v line_margin_500k_v line_margin_v}
    set figures [trim::run_deck $folder thd $deck $names]
    set post [exec tclsh [file join $root benches thd_post.tcl] 2>@1]

    puts "code = $code"
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts $post
}

if {[catch {main $root} message]} {
    puts stderr "thd: $message"
    exit 1
}
