# Differential and common-mode loop gain of integrator1's amplifier with the extracted cell in the channel

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

namespace eval loop {}

# The amplifier's loops close inside the drawn cell, so the extracted netlist is opened at the
# input pair and at the common-mode sense. Every PMOS gate on a virtual ground (xp, xn) moves to a
# new port (gatep, gaten), and every CMFB sense resistor and bypass capacitor on an output (outp,
# outn) moves to another (sensep, sensen). The output's wiring capacitance to the sense node stays
# on the output, about 20 fF against the 0.25 pF bypass.
proc loop::open_cell {netlist} {
    set start [lsearch -regexp $netlist {^\.subckt\s+msense_integrator1\s}]
    if {$start < 0} {
        error "no .subckt msense_integrator1 in the extracted netlist"
    }
    set stop [lsearch -start $start -regexp $netlist {^\.ends}]
    if {$stop < 0} {
        error "msense_integrator1 has no .ends"
    }

    set ports [lrange [regexp -all -inline {\S+} [lindex $netlist $start]] 2 end]
    foreach net {xp xn} {
        if {$net in $ports} {
            error "$net is a port of the extracted cell, so it cannot be opened inside"
        }
    }
    set body [list ".subckt msense_integrator1_open $ports xp xn gatep gaten sensep sensen"]
    set moved [dict create xp 0 xn 0 outp 0 outn 0 bypassp 0 bypassn 0]
    foreach line [lrange $netlist [expr {$start + 1}] [expr {$stop - 1}]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 6 && [string match {[Xx]*} [lindex $fields 0]]
                && [lindex $fields 5] eq "sg13_hv_pmos"
                && [lindex $fields 2] in {xp xn}} {
            set net [lindex $fields 2]
            dict incr moved $net
            set gate [expr {$net eq "xp" ? "gatep" : "gaten"}]
            set line [join [lreplace $fields 2 2 $gate] " "]
        } elseif {[llength $fields] >= 5 && [string match {[Xx]*} [lindex $fields 0]]
                && [lindex $fields 4] eq "rhigh"} {
            foreach index {1 2} {
                set net [lindex $fields $index]
                if {$net in {outp outn}} {
                    dict incr moved $net
                    set line [join [lreplace $fields $index $index [string map {out sense} $net]] " "]
                }
            }
        } elseif {[llength $fields] >= 4 && [string match {[Xx]*} [lindex $fields 0]]
                && [lindex $fields 3] eq "cap_cmim"
                && [string match *_sense [lindex $fields 2]] && [lindex $fields 1] in {outp outn}} {
            set net [lindex $fields 1]
            dict incr moved [string map {out bypass} $net]
            set line [join [lreplace $fields 1 1 [string map {out sense} $net]] " "]
        }
        lappend body $line
    }
    lappend body ".ends msense_integrator1_open"

    # the input pair is common-centroid, so both sides have the same finger count
    if {[dict get $moved xp] == 0 || [dict get $moved xp] != [dict get $moved xn]} {
        error "input pair not found: [dict get $moved xp] gates on xp, [dict get $moved xn] on xn"
    }
    # one sense resistor chain and one bypass capacitor a side
    foreach net {outp outn bypassp bypassn} {
        if {[dict get $moved $net] != 1} {
            error "common-mode sense not found: [dict get $moved outp] resistors on outp,\
                [dict get $moved outn] on outn, [dict get $moved bypassp] and [dict get $moved bypassn] bypass capacitors"
        }
    }
    return [join $body \n]
}

# amp_loop's deck with integrator1's network and amplifier replaced by the opened cell, and only
# amplifier 1's loops measured
proc loop::build_deck {bench cell header root} {
    set text [trim::replace_line $bench {^\.include \$ROOT/cells/msense_integrator1\.spice} \
        "" "integrator1 include"]
    set text [trim::replace_line $text {^xnetwork1 } \
        [join [list \
            "xint1 inp inn v2p v2n outp outn v1p v1n vcip vcin vc1p vc1n vc2p vc2n vcm ibias1 sel_500k vdd 0 x1p x1n in1p in1n sense1p sense1n msense_integrator1_open" \
            "* isolation box and the wiring to the other blocks, which the drawn cell leaves out" \
            "xiso1 vcm vdd 0 isolbox l=60u w=40u" \
            "xwop1 v1p 0 cparasitic c=150f" \
            "xwon1 v1n 0 cparasitic c=150f" \
            "xwvc1 vc 0 cparasitic c=200f"] \n] \
        "integrator1 network"]
    set text [trim::replace_line $text {^xamp1 } "" "amplifier 1"]
    set text [trim::replace_line $text {^\s*foreach k 1 2 3\s*$} "  foreach k 1" "amplifier loop"]

    # the leaf cells, which msense.toml's library supplies to amp_loop itself
    set leaves {}
    foreach name {msense_runit msense_vcbuf msense_gateboot msense_trimdac msense_bias} {
        lappend leaves ".include \$ROOT/cells/$name.spice"
    }
    set lines [split $text \n]
    set body [trim::expand_includes [join [concat $leaves [lrange $lines 1 end]] \n] $root]
    set title "msense integrator1_loop: integrator1's amplifier loops, extracted cell in the channel, both ranges"
    return [join [list $title ".include $header" $cell $body] \n]
}

proc loop::main {root} {
    set folder [file normalize [trim::environment SIGNOFF_DIR]]
    set header [file normalize [trim::environment SIGNOFF_HEADER]]
    set netlist [split [trim::read_text [trim::environment SIGNOFF_NETLIST]] \n]

    set cell [open_cell $netlist]
    set bench [trim::read_text [file join $root benches amp_loop.sp]]
    set deck [build_deck $bench $cell $header $root]
    set figures [trim::run_deck $folder integrator1_loop $deck {pm_diff_deg pm_cm_deg}]
    foreach name {pm_diff_deg pm_cm_deg} {
        set margin [dict get $figures $name]
        if {$margin < -180 || $margin > 180} {
            error "no single loop-gain crossing found ($name = $margin)"
        }
        puts "$name = $margin"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $root} message]} {
        puts stderr "integrator1_loop: $message"
        exit 1
    }
}
