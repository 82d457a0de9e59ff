# Tests for the measurement and trim scripts

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $projectRoot tests cases]
source [file join $projectRoot scripts trim.tcl]
source [file join $projectRoot benches boot_ac.tcl]
source [file join $projectRoot benches model.tcl]
source [file join $projectRoot scripts datasheet.tcl]
source [file join $projectRoot scripts model_records.tcl]

source [file join $projectRoot tests harness.tcl]

# Sine with harmonics at the given levels (dBc), step in seconds over a span
proc waveform {step span {levels {-40 -46}} {offset 0.2}} {
    set pi [expr {acos(-1.0)}]
    set count [expr {round($span / $step) + 1}]
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {2e-5 + $n * $step}]
        set value [expr {$offset + 0.5 * sin(2 * $pi * 1e5 * $t + 0.3)}]
        set harmonic 2
        foreach level $levels {
            set amplitude [expr {0.5 * pow(10, $level / 20.0)}]
            set value [expr {$value + $amplitude * sin(2 * $pi * $harmonic * 1e5 * $t + 0.7 * $harmonic)}]
            incr harmonic
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

proc log_grid {start stop perDecade density} {
    set freqs {}
    set values {}
    set steps [expr {round(log10($stop / $start) * $perDecade)}]
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$start * pow(10, double($i) / $perDecade)}]
        lappend freqs $f
        lappend values [apply $density $f]
    }
    return [list $freqs $values]
}

set thdExpected [expr {20 * log10(sqrt(pow(10, -40 / 10.0) + pow(10, -46 / 10.0)))}]

# wrdata reader
check wrdata_good {
    set columns [measure::read_wrdata [case wrdata_good.dat]]
    expr {[dict keys $columns] eq {time vout}
        && [lindex [dict get $columns time] 1] == 5e-9
        && [lindex [dict get $columns vout] 1] == -2.5e-3
        && [llength [dict get $columns vout]] == 3}
}
fails wrdata_missing_file {measure::read_wrdata [case no_such_file.dat]} {not found}
fails wrdata_empty_file {measure::read_wrdata [case wrdata_empty.dat]} {empty}
fails wrdata_header_only {measure::read_wrdata [case wrdata_header_only.dat]} {no data rows}
fails wrdata_short_row {measure::read_wrdata [case wrdata_short_row.dat]} {line 3: 1 columns, header has 2}
fails wrdata_garbled_value {measure::read_wrdata [case wrdata_garbled.dat]} {line 3.*not a number}

# THD
check thd_repeated_end_sample {
    lassign [waveform 1e-8 2e-5] times values
    expr {[llength $times] == 2001 && [near [measure::thd_dbc $times $values 1e5] $::thdExpected 0.1]}
}
check thd_linearized_5ns {
    lassign [waveform 5e-9 2e-5] times values
    expr {[llength $times] == 4001 && [near [measure::thd_dbc $times $values 1e5] $::thdExpected 0.1]}
}
check thd_whole_periods_only {
    lassign [waveform 1e-8 2e-5] times values
    set thd [measure::thd_dbc [lrange $times 0 end-1] [lrange $values 0 end-1] 1e5]
    near $thd $::thdExpected 0.1
}
check thd_single_harmonic {
    lassign [waveform 1e-8 2e-5 {-60}] times values
    near [measure::thd_dbc $times $values 1e5] -60 0.1
}
fails thd_non_uniform_steps {
    lassign [waveform 1e-8 2e-5] times values
    lset times 500 [expr {[lindex $times 500] + 3e-9}]
    measure::thd_dbc $times $values 1e5
} {non-uniform}
fails thd_not_whole_periods {
    lassign [waveform 1e-8 1.5e-5] times values
    measure::thd_dbc [lrange $times 0 1700] [lrange $values 0 1700] 1e5
} {whole number of periods}
fails thd_zero_fundamental {
    lassign [waveform 1e-8 2e-5] times values
    measure::thd_dbc $times [lrepeat [llength $times] 0.5] 1e5
} {zero}
fails thd_harmonic_above_fundamental {
    lassign [waveform 1e-8 2e-5 {6}] times values
    measure::thd_dbc $times $values 1e5
} {as large as the fundamental}

# single harmonics, both orders of the two levels so a swapped order shows
check harmonic_second {
    lassign [waveform 1e-8 2e-5 {-40 -46}] times values
    near [measure::harmonic_dbc $times $values 1e5 2] -40 0.05
}
check harmonic_third {
    lassign [waveform 1e-8 2e-5 {-40 -46}] times values
    near [measure::harmonic_dbc $times $values 1e5 3] -46 0.05
}
check harmonic_orders_swapped {
    lassign [waveform 1e-8 2e-5 {-46 -40}] times values
    expr {[near [measure::harmonic_dbc $times $values 1e5 2] -46 0.05]
        && [near [measure::harmonic_dbc $times $values 1e5 3] -40 0.05]}
}
fails harmonic_order_garbled {
    lassign [waveform 1e-8 2e-5] times values
    measure::harmonic_dbc $times $values 1e5 two
} {order must be}
fails harmonic_unresolved {
    lassign [waveform 1e-6 2e-5] times values
    measure::harmonic_dbc $times $values 1e5 6
} {does not resolve harmonic 6}

# noise integration
check noise_white {
    lassign [log_grid 1 1e7 20 {f {expr {10e-9}}}] freqs density
    near [measure::noise_rms $freqs $density 10 1e6] [expr {10e-9 * sqrt(1e6 - 10)}] 1e-15
}
check noise_white_band_inside_segments {
    lassign [log_grid 3 3e7 7 {f {expr {10e-9}}}] freqs density
    near [measure::noise_rms $freqs $density 10 1e6] [expr {10e-9 * sqrt(1e6 - 10)}] 1e-15
}
check noise_one_over_f {
    lassign [log_grid 3 3e7 7 {f {expr {sqrt(1e-14 / $f)}}}] freqs density
    near [measure::noise_rms $freqs $density 10 1e6] [expr {sqrt(1e-14 * log(1e5))}] 1e-13
}
check noise_one_over_f_squared {
    lassign [log_grid 1 1e7 10 {f {expr {1e-6 / $f}}}] freqs density
    near [measure::noise_rms $freqs $density 10 1e6] [expr {sqrt(1e-12 * (1 / 10.0 - 1 / 1e6))}] 1e-13
}
check noise_exact_band {
    lassign [log_grid 10 1e6 10 {f {expr {10e-9}}}] freqs density
    near [measure::noise_rms $freqs $density 10 1e6] [expr {10e-9 * sqrt(1e6 - 10)}] 1e-15
}
fails noise_band_not_covered {
    lassign [log_grid 20 1e7 10 {f {expr {10e-9}}}] freqs density
    measure::noise_rms $freqs $density 10 1e6
} {does not cover}
fails noise_band_not_covered_high {
    lassign [log_grid 1 5e5 10 {f {expr {10e-9}}}] freqs density
    measure::noise_rms $freqs $density 10 1e6
} {does not cover}
fails noise_frequencies_not_increasing {
    measure::noise_rms {1 100 50 1e7} {1e-8 1e-8 1e-8 1e-8} 10 1e6
} {do not increase}
fails noise_negative_density {
    measure::noise_rms {1 100 1e4 1e7} {1e-8 -1e-8 1e-8 1e-8} 10 1e6
} {negative}

# -3 dB edge from a response in dB
proc one_pole_db {fc} {
    lassign [log_grid 1e4 1e7 50 [list f [list expr "-10 * log10(1 + pow(\$f / $fc, 2))"]]] freqs response
    return [list $freqs $response]
}
check edge_one_pole {
    lassign [one_pole_db 1e6] freqs response
    near [measure::edge_frequency $freqs $response -3.0] [expr {1e6 * sqrt(pow(10, 0.3) - 1)}] 2e3
}
check edge_one_pole_other {
    lassign [one_pole_db 4.5e5] freqs response
    near [measure::edge_frequency $freqs $response -3.0] [expr {4.5e5 * sqrt(pow(10, 0.3) - 1)}] 1e3
}
check edge_first_crossing {
    near [measure::edge_frequency {1e4 1e5 1e6 2e6 5e6} {0 0 -6 -2 -30} -3.0] [expr {1e5 * pow(10, 0.5)}] 1
}
fails edge_never_falls {measure::edge_frequency {1e4 1e5 1e6} {0 -1 -2} -3.0} {never falls}
fails edge_starts_low {measure::edge_frequency {1e4 1e5 1e6} {-4 -5 -6} -3.0} {starts at or below}
fails edge_garbled {measure::edge_frequency {1e4 1e5 1e6} {0 x -6} -3.0} {not a number}
fails edge_lengths {measure::edge_frequency {1e4 1e5 1e6} {0 -6} -3.0} {3 frequencies but 2}

# trim code choice
set rising {}
set shallow {}
set parabola {}
for {set code 0} {$code < 16} {incr code} {
    lappend rising [expr {double($code - 5)}]
    lappend shallow [expr {0.2 * ($code - 12)}]
    lappend parabola [expr {($code - 5) * ($code - 10) / 10.0}]
}
check trim_500k_limits {expr {[measure::trim_code $rising $shallow] == 6}}
check trim_1m_limits {expr {[measure::trim_code $shallow $rising] == 6}}
check trim_tie_nearest_mid_scale {expr {[measure::trim_code $parabola [lrepeat 16 0.0]] == 10}}
check trim_tie_lower_code {
    set spread {}
    for {set code 0} {$code < 16} {incr code} {
        lappend spread [expr {abs(abs($code - 8) - 1) + 0.5}]
    }
    expr {[measure::trim_code [lrepeat 16 0.1] $spread] == 7}
}
fails trim_wrong_length {measure::trim_code [lrange $rising 0 14] $shallow} {errors_1m has 15 entries}
fails trim_not_a_number {measure::trim_code $rising [lreplace $shallow 3 3 abc]} {not a number}

# best code among those measured
check best_code_subset {expr {[measure::best_code {8 {-3.0 -2.5} 10 {0.4 0.9} 11 {2.2 2.6}}] == 10}}
check best_code_1m_worse {expr {[measure::best_code {4 {-0.5 0.2} 5 {1.2 0.3}}] == 4}}
check best_code_500k_worse {expr {[measure::best_code {4 {0.2 -0.5} 5 {0.3 1.2}}] == 4}}
check best_code_tie_nearest_mid_scale {expr {[measure::best_code {6 {-0.5 0.5} 9 {0.5 0.1}}] == 9}}
check best_code_tie_lower_code {expr {[measure::best_code {9 {0.5 0.1} 7 {-0.5 0.0}}] == 7}}
fails best_code_none {measure::best_code {}} {no code measured}
fails best_code_code_out_of_range {measure::best_code {16 {0.1 0.2}}} {"16" is not one of 0 to 15}
fails best_code_code_garbled {measure::best_code {8 {0.1 0.2} x {0.1 0.2}}} {"x" is not one of}
fails best_code_one_error {measure::best_code {8 {0.1}}} {code 8 has 1 errors}
fails best_code_error_garbled {measure::best_code {8 {0.1 nan}}} {not a number}

# trim search on known parts: each range's error at every code, from a servo current of
# fixed + step * code, an offset and a split between the ranges
proc part {fixed step offset split} {
    set errors1m {}
    set errors500k {}
    for {set code 0} {$code < 16} {incr code} {
        set edge [expr {(1 + $offset / 100.0) * ($fixed + $step * $code) / ($fixed + 8 * $step)}]
        lappend errors1m [expr {($edge - 1) * 100 + $split / 2.0}]
        lappend errors500k [expr {($edge - 1) * 100 - $split / 2.0}]
    }
    return [list $errors1m $errors500k]
}
proc oracle {lists code} {
    incr ::oracleCount
    if {[info exists ::oracleSeen($code)]} {
        error "code $code measured twice"
    }
    set ::oracleSeen($code) 1
    return [list [lindex $lists 0 $code] [lindex $lists 1 $code]]
}
# The search's code, the exhaustive code and the number of codes measured
proc search_part {lists} {
    set ::oracleCount 0
    array unset ::oracleSeen
    lassign [trim::search_codes [list oracle $lists]] best measured
    if {[dict size $measured] != $::oracleCount} {
        error "measured [dict size $measured] codes in $::oracleCount runs"
    }
    return [list $best [measure::trim_code {*}$lists] $::oracleCount]
}
# Known answers for a DAC of 0.856 + 0.018 code, whatever msense_trimdac holds today
proc with_dac {fixed step script} {
    set saved [list $::trim::dacFixed $::trim::dacStep]
    set ::trim::dacFixed $fixed
    set ::trim::dacStep $step
    set failed [catch {uplevel 1 $script} result options]
    lassign $saved ::trim::dacFixed ::trim::dacStep
    return -options $options $result
}
check trim_predict_known {
    set predicted [with_dac 0.856 0.018 {trim::predict 8 {0.0 -1.0}}]
    lassign [dict get $predicted 9] error1m error500k
    expr {[near $error1m 1.8 1e-9] && [near $error500k [expr {(0.99 * 1.018 - 1) * 100}] 1e-9]
        && [near [lindex [dict get $predicted 8] 1] -1.0 1e-9] && [dict size $predicted] == 16}
}
check trim_next_starts_mid_scale {expr {[trim::next_code {}] == 8}}
check trim_next_jumps_to_prediction {expr {[with_dac 0.856 0.018 {trim::next_code {8 {-9.0 -9.4}}}] == 14}}
check trim_next_stops_short_of_measured {expr {[trim::next_code {8 {-3.0 -3.0} 10 {3.5 3.5}}] == 9}}
check trim_next_bracketed {expr {[trim::next_code {8 {0.5 -0.3} 7 {-1.3 -2.1}}] == -1}}
check trim_next_1m_high {expr {[trim::next_code {8 {0.5 -0.3}}] == 7}}
check trim_next_500k_high {expr {[trim::next_code {8 {-0.3 0.5}}] == 7}}
check trim_next_500k_low {expr {[trim::next_code {8 {0.3 -0.5}}] == 9}}
check trim_next_1m_low {expr {[trim::next_code {8 {-0.5 0.3}}] == 9}}
check trim_next_balanced {expr {[trim::next_code {8 {0.4 -0.4}}] == -1}}
check trim_next_end_of_scale {expr {[trim::next_code {15 {-3.0 -2.8}}] == -1}}
check trim_monotonic {expr {[trim::monotonic {3 {-1 -2} 8 {0 -1} 9 {1 0}}] && ![trim::monotonic {3 {-1 -2} 8 {0 -1} 9 {1 -1}}]}}
check trim_search_known_part {
    lassign [search_part [part 0.856 0.018 -9.5 0.2]] best exhaustive count
    expr {$best == 14 && $exhaustive == 14 && $count == 3}
}
check trim_search_at_mid_scale {
    lassign [search_part [part 0.856 0.018 0.3 -0.1]] best exhaustive count
    expr {$best == 8 && $exhaustive == 8 && $count == 2}
}
# Every offset from -16% to +16%, either range high, and parts whose step differs from the
# prediction's by up to 30%, pick the exhaustive code in at most five runs
check trim_search_equals_exhaustive {
    set worst 0
    set wrong {}
    foreach step {0.0126 0.018 0.0234} {
        foreach split {-0.6 -0.1 0.0 0.1 0.6} {
            for {set offset -160} {$offset <= 160} {incr offset 3} {
                lassign [search_part [part 0.856 $step [expr {$offset / 10.0}] $split]] best exhaustive count
                if {$best != $exhaustive} {
                    lappend wrong "$step $split $offset: $best against $exhaustive"
                }
                set worst [expr {max($worst, $count)}]
            }
        }
    }
    if {$wrong ne ""} {
        error [join $wrong "; "]
    }
    expr {$worst <= 5}
}
check trim_search_tie_between_neighbours {
    set errors1m {-5 -4 -3 -2 -1 -0.5 0.5 1.5 2.5 3 3.5 4 4.5 5 5.5 6}
    lassign [search_part [list $errors1m $errors1m]] best exhaustive count
    expr {$best == 6 && $exhaustive == 6}
}
# A part whose edge falls at one code is measured at every code
check trim_search_not_monotonic {
    lassign [part 0.856 0.018 -1.0 0.0] errors1m errors500k
    set errors1m [lreplace $errors1m 9 9 -3.0]
    lassign [search_part [list $errors1m $errors500k]] best exhaustive count
    expr {$best == $exhaustive && $count == 16}
}
fails trim_search_garbled_figure {
    lassign [part 0.856 0.018 -1.0 0.0] errors1m errors500k
    search_part [list [lreplace $errors1m 8 8 garbled] $errors500k]
} {not a number}
fails trim_search_measure_fails {trim::search_codes {error "ngspice failed"}} {ngspice failed}
# The search deck is ac.sp's edge and stopband part, word for word
check edge_deck_is_ac_part {
    set ac [split [trim::read_text [file join $projectRoot benches ac.sp]] \n]
    set edge [split [string trimright [trim::read_text [file join $projectRoot benches edge.sp]] \n] \n]
    set body [lrange $edge 1 end-2]
    expr {[lrange $ac 1 [llength $body]] eq $body && [lrange $edge end-1 end] eq {.endc .end}
        && [string match {print edge_dev_500k_pct*} [lindex $body end]]}
}

# figures
check figures_parse {
    set figures [measure::figures "edge_dev_1m_pct = 9.7100000000e-02\nnoise note\nstopband_1m_db = 4.3e+01\n"]
    expr {[measure::figure $figures edge_dev_1m_pct] == 0.0971 && [measure::figure $figures stopband_1m_db] == 43}
}
fails figure_missing {measure::figure [measure::figures "a = 1\n"] stopband_1m_db} {stopband_1m_db is missing}
fails figures_not_a_number {measure::figures "psrr_db = nan\n"} {psrr_db.*not a number}

# trim deck pieces
check header_rewrite {
    set text [trim::rewrite_header [trim::read_text [case header_good.spice]] 27 3.3]
    set lines [split $text \n]
    expr {[lsearch -exact $lines ".temp 27"] >= 0 && [lsearch -exact $lines ".param vdd=3.3"] >= 0
        && [lsearch -glob $lines ".temp 125"] < 0 && [lsearch -exact $lines ".param vrail=1.2"] >= 0
        && [lsearch -exact $lines "* tt"] == 0}
}
fails header_without_temp {trim::rewrite_header [trim::read_text [case header_no_temp.spice]] 27 3.3} {exactly one .temp line, found 0}
# the search trims at the nominal rail, whatever rail the run itself is at
check header_rewrite_rail_end {
    set text [trim::rewrite_header [trim::read_text [case header_rail_end.spice]] 27 3.3 1.2]
    set lines [split $text \n]
    expr {[lsearch -exact $lines ".param vrail=1.2"] >= 0 && [lsearch -glob $lines ".param vrail=1.26"] < 0
        && [lsearch -exact $lines ".temp 27"] >= 0 && [lsearch -exact $lines ".param vdd=3.3"] >= 0}
}
fails header_without_rail {trim::rewrite_header [trim::read_text [case header_no_rail.spice]] 27 3.3 1.2} {exactly one .param vrail= line, found 0}
check code_line_replaced {
    set text [trim::set_code "title\n.param code=8\n.param acload=1\n" 13]
    expr {$text eq "title\n.param code=13\n.param acload=1\n"}
}
fails code_line_missing {trim::set_code "title\n.param code=7\n" 3} {exactly one .param code=8 line, found 0}
fails code_line_twice {trim::set_code ".param code=8\n.param code=8\n" 3} {found 2}
check includes_inlined {
    set root [case root]
    set text [trim::expand_includes [trim::read_text [file join $root benches outer.sp]] $root]
    expr {[string first {$ROOT} $text] < 0 && [string first ".include" $text] < 0
        && [string first "r0 a b 1k" $text] > 0 && [string first "* kept under $root/cells" $text] > 0
        && [string first "r1 a b 1k" $text] > [string first "r0 a b 1k" $text]}
}
check deck_layout {
    set bench "title line\n.include \$ROOT/benches/inner.sp\n.param code=8\n.end\n"
    set netlist [case netlist_other.spice]
    set deck [trim::build_deck $bench /runs/header.spice $netlist [case root] 4]
    set lines [split $deck \n]
    expr {[lrange $lines 0 2] eq [list {title line} {.include /runs/header.spice} ".include $netlist"]
        && [lsearch -exact $lines ".param code=4"] > 0 && [string first {$ROOT} $deck] < 0
        && [string first "r0 a b 1k" $deck] > 0}
}
# The extracted leaf replaces the schematic's, and the lines around it stay.
check deck_extracted_cell_replaces_schematic {
    set bench "title line\n.include \$ROOT/benches/inner.sp\n.param code=8\n.end\n"
    set deck [trim::build_deck $bench /runs/header.spice [case extracted_leaf.spice] [case root] 4]
    expr {[string first "r0 a b 1k" $deck] < 0 && [string first "* kept under" $deck] < 0
        && [string first "* leaf comes from the netlist" $deck] > 0 && [string first "r1 a b 1k" $deck] > 0}
}
check deck_shunt_switch {
    set bench "title line\n.param code=8\n.end\n"
    set with [split [trim::build_deck $bench h [case netlist_other.spice] [case root] 4] \n]
    set without [split [trim::build_deck $bench h [case netlist_other.spice] [case root] 4 0] \n]
    expr {[lindex $with 3] eq ".option rshunt=1e12" && [lsearch -glob $without "*rshunt*"] < 0}
}
fails deck_netlist_missing {trim::build_deck "t\n.param code=8\n" h [case no_such_netlist.spice] [case root] 4} {not found}
fails drop_subckt_unclosed {trim::drop_subckts [trim::read_text [case unclosed_leaf.spice]] {leaf}} {leaf has no .ends}
check log_figures_good {
    set figures [trim::log_figures [trim::read_text [case log_good.log]] {edge_dev_1m_pct edge_dev_500k_pct stopband_1m_db stopband_500k_db} good]
    expr {[dict get $figures edge_dev_500k_pct] == -0.1234 && [dict get $figures stopband_500k_db] == 41.02}
}
fails log_figure_missing {trim::log_figures [trim::read_text [case log_missing.log]] {edge_dev_1m_pct edge_dev_500k_pct} missing} {edge_dev_500k_pct is missing}
fails log_figure_garbled {trim::log_figures [trim::read_text [case log_garbled.log]] {edge_dev_1m_pct} garbled} {stopband_1m_db.*not a number}
fails log_timestep_too_small {trim::log_figures [trim::read_text [case log_timestep.log]] {edge_dev_1m_pct} stalled} {Timestep too small}
fails log_error_line {trim::check_log "Circuit: x\nError: unknown subckt: xdut\n" broken} {unknown subckt}

# integrator1_loop: the extracted cell opened at its input pair
source [file join $projectRoot benches integrator1_loop.tcl]
check open_cell_moves_pair_gates {
    set cell [loop::open_cell [split [trim::read_text [case extracted_pair.spice]] \n]]
    set lines [split $cell \n]
    expr {[lindex $lines 0] eq ".subckt msense_integrator1_open inp inn outp outn vdd vss xp xn gatep gaten sensep sensen"
        && [lsearch -exact $lines "X8 sensep sensetop1 vss rhigh l=73u w=5u"] > 0
        && [lsearch -exact $lines "X10 sensetop2 sensen vss rhigh l=73u w=5u"] > 0
        && [lsearch -exact $lines "X9 sensetop1 xamp_xcore_sense vss rhigh l=73u w=5u"] > 0
        && [lsearch -exact $lines "X12 sensep xamp_xcore_sense cap_cmim l=12.9u w=12.9u"] > 0
        && [lsearch -exact $lines "X13 sensen xamp_xcore_sense cap_cmim l=12.9u w=12.9u"] > 0
        && [lsearch -exact $lines "X14 outp xamp_xcore_freep cap_cmim l=30u w=30u"] > 0
        && [lsearch -exact $lines "Cw1 outp xamp_xcore_sense 2e-14"] > 0
        && [lsearch -all -exact $lines "X0 tail gatep midp tail sg13_hv_pmos w=10u l=1u"] ne ""
        && [lsearch -all -exact $lines "X2 tail gatep midp tail sg13_hv_pmos w=10u l=1u"] ne ""
        && [llength [lsearch -all -regexp $lines {^X[13] midn gaten tail}]] == 2
        && [lsearch -exact $lines "X5 xp vdd tail vdd sg13_hv_pmos w=1u l=1u"] > 0
        && [lsearch -exact $lines "X6 mid xp vss vss sg13_hv_nmos w=1u l=1u"] > 0
        && [lindex $lines end] eq ".ends msense_integrator1_open"}
}
fails open_cell_unequal_pair {loop::open_cell [split [trim::read_text [case extracted_pair_unequal.spice]] \n]} {2 gates on xp, 1 on xn}
fails open_cell_sense_missing {
    set lines [split [trim::read_text [case extracted_pair.spice]] \n]
    loop::open_cell [lsearch -all -inline -not -regexp $lines {^X13 }]
} {common-mode sense not found: 1 resistors on outp, 1 on outn, 1 and 0 bypass}
fails open_cell_missing_subckt {loop::open_cell [split "* empty\n.subckt other a b\n.ends\n" \n]} {no .subckt msense_integrator1}
check loop_deck_from_amp_loop {
    set bench [trim::read_text [file join $projectRoot benches amp_loop.sp]]
    set deck [loop::build_deck $bench ".subckt msense_integrator1_open\n.ends" /runs/header.spice $projectRoot]
    set lines [split $deck \n]
    expr {[lindex $lines 1] eq ".include /runs/header.spice"
        && [llength [lsearch -all -regexp $lines {^xint1 .* x1p x1n in1p in1n sense1p sense1n msense_integrator1_open$}]] == 1
        && [lsearch -regexp $lines {^x(network1|amp1) }] < 0
        && [lsearch -exact $lines "  foreach k 1"] > 0 && [lsearch -exact $lines "    foreach mode 0 1"] > 0
        && [string first pm_cm_deg $deck] > 0 && [string first {$ROOT} $deck] < 0
        && [llength [lsearch -all -regexp $lines {^\.subckt msense_gateboot }]] == 1}
}
fails loop_deck_without_network {loop::build_deck "title\n.include \$ROOT/cells/msense_integrator1.spice\n" "" h [case root]} {exactly one integrator1 network line, found 0}

# gate bootstrap bench
proc boot_logs {working held} {
    list [trim::log_figures [trim::read_text [case $working]] [boot::names working] $working] \
        [trim::log_figures [trim::read_text [case $held]] [boot::names held] $held]
}

check boot_hold_netlist {
    set lines [split [boot::hold_netlist [trim::read_text [case gateboot_cells.spice]]] \n]
    set core [lsearch -exact $lines ".subckt msense_gateboot_core vp vn vc gp gn ibias vdd vss"]
    set coreEnd [lsearch -exact $lines ".ends msense_gateboot_core"]
    set wrapper [lsearch -exact $lines ".subckt msense_gateboot vp vn vc gp gn ibias vdd vss"]
    set body [lrange $lines $wrapper end]
    expr {$core >= 0 && $coreEnd > [lsearch -exact $lines "xfolp vss vp fp fp sg13_hv_pmos w=10u l=1u"]
        && $wrapper > $coreEnd
        && [llength [lsearch -all -regexp $lines {^\.subckt\s+msense_gateboot\s}]] == 1
        && [lsearch -exact $body "rholdp vp vpheld 1G"] > 0 && [lsearch -exact $body "choldp vpheld vss 1"] > 0
        && [lsearch -exact $body "rholdn vn vnheld 1G"] > 0 && [lsearch -exact $body "choldn vnheld vss 1"] > 0
        && [lsearch -exact $body "xcore vpheld vnheld vc gp gn ibias vdd vss msense_gateboot_core"] > 0
        && [lindex $body end] eq ".ends msense_gateboot"
        && [lsearch -exact $lines ".ends msense_runit"] >= 0 && [lsearch -exact $lines ".ends msense_bias"] >= 0}
}
check boot_hold_product_cell {
    set text [boot::hold_netlist [trim::read_text [file join $::projectRoot cells msense_gateboot.spice]]]
    expr {[string first "\nxcore vpheld vnheld vc gp gn ibias vdd vss msense_gateboot_core\n" $text] > 0}
}
check boot_hold_parameters {
    set cell ".subckt msense_gateboot vp vn vc gp gn ibias vdd vss line_length=76u degeneration_length=155u\n"
    append cell "xlinep vc gp vss rppd w=1u l={line_length}\n.ends msense_gateboot\n"
    set lines [split [boot::hold_netlist $cell] \n]
    set ports "vp vn vc gp gn ibias vdd vss line_length=76u degeneration_length=155u"
    expr {[lsearch -exact $lines ".subckt msense_gateboot_core $ports"] == 0
        && [lsearch -exact $lines ".subckt msense_gateboot $ports"] > 0
        && [lsearch -exact $lines "xcore vpheld vnheld vc gp gn ibias vdd vss msense_gateboot_core\
            line_length={line_length} degeneration_length={degeneration_length}"] > 0}
}
fails boot_hold_port_after_parameter {
    boot::hold_netlist ".subckt msense_gateboot vp vn vc gp gn ibias vdd line_length=76u vss\n.ends\n"
} {has "vss" where a port or name=value is expected}
fails boot_hold_continued_subckt {
    boot::hold_netlist ".subckt msense_gateboot vp vn vc gp gn ibias vdd vss\n+ line_length=76u\n.ends\n"
} {continues on the next line}
fails boot_hold_cell_missing {
    boot::hold_netlist ".subckt msense_runit a b vc vcm\n.ends msense_runit\n"
} {exactly one .subckt msense_gateboot line, found 0}
fails boot_hold_ends_missing {
    boot::hold_netlist ".subckt msense_gateboot vp vn vc gp gn ibias vdd vss\nr1 vp vn 1k\n"
} {no .ends}
fails boot_hold_port_missing {
    boot::hold_netlist ".subckt msense_gateboot vp vx vc gp gn ibias vdd vss\n.ends\n"
} {no port vn}
check boot_deck_held_flag {
    set bench [trim::read_text [file join $::projectRoot benches boot_ac.sp]]
    set held [trim::replace_line $bench {^\.param held=0\s*$} ".param held=1" ".param held=0"]
    expr {[string first "\n.param held=1\n" $held] > 0 && [string first "\n.param code=8\n" $held] > 0}
}
check boot_split_known {
    expr {[near [boot::split_pct 1.0005e6 1e6] 0.05 1e-9] && [near [boot::split_pct 1e6 1.0005e6] -0.049975 1e-6]}
}
fails boot_split_garbled {boot::split_pct 1e6 1.0e+0x6} {held must be a positive number}
fails boot_split_zero {boot::split_pct 0 1e6} {working must be a positive number}
check boot_figures_known {
    lassign [boot_logs boot_ac_working.log boot_ac_held.log] working held
    set figures [boot::figures $working $held]
    expr {[near [dict get $figures boot_edge_split_1m_pct] 0.12 1e-9]
        && [near [dict get $figures boot_edge_split_500k_pct] -0.2 1e-9]
        && [dict get $figures line_pole_mhz] == 6.5 && [dict get $figures line_pole_2_mhz] == 10.82132}
}
fails boot_figures_pole_missing {
    lassign [boot_logs boot_ac_working.log boot_ac_held.log] working held
    boot::figures [dict remove $working line_pole_2_mhz] $held
} {line_pole_2_mhz is missing}
fails boot_log_pole_missing {
    set text [regsub -line {^line_pole_3_mhz = .*$} [trim::read_text [case boot_ac_working.log]] {}]
    trim::log_figures $text [boot::names working] cut
} {line_pole_3_mhz is missing}
fails boot_log_garbled {boot_logs boot_ac_working.log boot_ac_held_garbled.log} {edge_500k_hz.*not a number}
fails boot_figures_hold_failed {
    lassign [boot_logs boot_ac_working.log boot_ac_held_following.log] working held
    boot::figures $working $held
} {line 2 still follows its inputs}
fails boot_figures_operating_point_moved {
    lassign [boot_logs boot_ac_working.log boot_ac_held.log] working held
    boot::figures $working [dict set held op_vc1n 2.3988]
} {operating point moves vc1n}

# post scripts on generated records

proc run_post {script folder} {
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $::projectRoot benches $script] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $failed $output]
}

set scratch [file join [file dirname $cases] scratch]
file delete -force $scratch
file mkdir $scratch
lassign [waveform 5e-9 2e-5] times values
write_wrdata [file join $scratch thd_1m.dat] {time vout} [list $times $values]
lassign [waveform 5e-9 2e-5 {-50 -60}] times values
write_wrdata [file join $scratch thd_500k.dat] {time vout} [list $times $values]
# noise records: a one-pole response with its -3 dB point at 800 kHz, flat densities a drop
set noiseEdge 8e5
lassign [log_grid 1e4 1e7 50 [list f [list expr "-10 * log10(1 + pow(\$f / ($noiseEdge / sqrt(pow(10, 0.3) - 1)), 2))"]]] freqs response
write_wrdata [file join $scratch response.dat] {frequency response_db} [list $freqs $response]
proc noise_records {folder densities} {
    foreach name {noise_0 noise_p62 noise_p125 noise_m62 noise_m125} density $densities {
        lassign [log_grid 1 1e7 10 [list f [list expr $density]]] freqs values
        write_wrdata [file join $folder $name.dat] {frequency onoise_spectrum} [list $freqs $values]
    }
}
noise_records $scratch {10e-9 15e-9 25e-9 20e-9 30e-9}

check thd_post_figures {
    lassign [run_post thd_post.tcl $scratch] failed output
    set expected500k [expr {20 * log10(sqrt(pow(10, -5.0) + pow(10, -6.0)))}]
    expr {!$failed && [regexp {^thd_1m_dbc = (\S+)\nhd2_1m_dbc = (\S+)\nhd3_1m_dbc = (\S+)\nthd_500k_dbc = (\S+)\nhd2_500k_dbc = (\S+)\nhd3_500k_dbc = (\S+)$} $output -> thd1m hd2a hd3a thd500k hd2b hd3b]
        && [near $thd1m $::thdExpected 0.1] && [near $thd500k $expected500k 0.1]
        && [near $hd2a -40 0.1] && [near $hd3a -46 0.1] && [near $hd2b -50 0.1] && [near $hd3b -60 0.1]}
}
check noise_post_figure {
    lassign [run_post noise_post.tcl $scratch] failed output
    set band [expr {sqrt($::noiseEdge - 10)}]
    expr {!$failed && [regexp {noise_uvrms = (\S+)\nnoise_no_drop_uvrms = (\S+)\nnoise_worst_drop_mv = (\S+)\nnoise_edge_khz = (\S+)} $output -> rms zero drop edge]
        && [near $rms [expr {30e-3 * $band}] 0.05] && [near $zero [expr {10e-3 * $band}] 0.05]
        && $drop == -125 && [near $edge 800 1]}
}
check noise_post_worst_other_polarity {
    set folder [file join $scratch noise_swapped]
    file mkdir $folder
    file copy -force [file join $scratch response.dat] $folder
    noise_records $folder {12e-9 20e-9 30e-9 15e-9 25e-9}
    lassign [run_post noise_post.tcl $folder] failed output
    expr {!$failed && [regexp {noise_uvrms = (\S+)\nnoise_no_drop_uvrms = (\S+)\nnoise_worst_drop_mv = (\S+)} $output -> rms zero drop]
        && [near $rms [expr {30e-3 * sqrt($::noiseEdge - 10)}] 0.05] && $drop == 125}
}
check noise_post_missing_drop {
    set folder [file join $scratch noise_missing]
    file mkdir $folder
    file copy -force [file join $scratch response.dat] $folder
    noise_records $folder {10e-9 15e-9 25e-9 20e-9 30e-9}
    file delete [file join $folder noise_m62.dat]
    lassign [run_post noise_post.tcl $folder] failed output
    expr {$failed && [string match "*not found*" $output] && [string first "=" $output] < 0}
}
check thd_post_missing_record {
    file delete [file join $scratch thd_500k.dat]
    lassign [run_post thd_post.tcl $scratch] failed output
    expr {$failed && [string match "*not found*" $output] && [string first "=" $output] < 0}
}
check noise_post_garbled_record {
    set channel [open [file join $scratch noise_p125.dat] a]
    puts $channel " 2.0000000000e+07  bad"
    close $channel
    lassign [run_post noise_post.tcl $scratch] failed output
    expr {$failed && [string match "*not a number*" $output] && [string first "=" $output] < 0}
}

# model bench: block fits
# response of gain/(1 + j w tau) behind a lag 1/(1 + j w lag)
proc integrator_response {gain tau pole freq} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2 * $pi * $freq}]
    set lag [expr {1 / (2 * $pi * $pole)}]
    set re [expr {1 - $w * $w * $tau * $lag}]
    set im [expr {$w * $tau}]
    set magnitude [expr {$re * $re + $im * $im}]
    return [list [expr {$gain * $re / $magnitude}] [expr {-$gain * $im / $magnitude}]]
}
check integrator_fit_known {
    lassign [integrator_response 8 2.5e-7 5e7 1e6] re im
    lassign [blocks::integrator_fit $re $im 8 1e6] tau pole
    expr {abs($tau / 2.5e-7 - 1) < 1e-9 && abs($pole / 5e7 - 1) < 1e-9}
}
# The same response read with the wrong gain must not give the same time constant.
check integrator_fit_gain_matters {
    lassign [integrator_response 8 2.5e-7 5e7 1e6] re im
    lassign [blocks::integrator_fit $re $im 4 1e6] tau pole
    expr {abs($tau / 2.5e-7 - 0.5) < 1e-9}
}
check integrator_fit_two_lags_in_order {
    lassign [integrator_response 1 4e-7 3e7 5e5] re im
    lassign [blocks::integrator_fit $re $im 1 5e5] tauSlow poleSlow
    lassign [integrator_response 1 4e-7 9e7 5e5] re im
    lassign [blocks::integrator_fit $re $im 1 5e5] tauFast poleFast
    expr {abs($poleSlow / 3e7 - 1) < 1e-6 && abs($poleFast / 9e7 - 1) < 1e-6 && abs($tauFast / $tauSlow - 1) < 1e-9}
}
fails integrator_fit_leading {blocks::integrator_fit 1.9 3.5 8 1e6} {does not lag}
fails integrator_fit_no_pole {
    lassign [integrator_response 8 2.5e-7 -5e7 1e6] re im
    blocks::integrator_fit $re $im 8 1e6
} {leads its ideal one}
fails integrator_fit_zero {blocks::integrator_fit 0 0 8 1e6} {zero}

proc servo_currents {fixed bits} {
    set currents [dict create]
    foreach code {0 1 2 4 8} {
        set fraction $fixed
        foreach bit {0 1 2 3} weight $bits {
            if {($code >> $bit) & 1} {
                set fraction [expr {$fraction + $weight}]
            }
        }
        dict set currents $code [expr {$fraction * 10e-6}]
    }
    return $currents
}
check dac_fractions_known {
    set fractions [blocks::dac_fractions [servo_currents 0.856 {0.018 0.036 0.072 0.144}]]
    expr {abs([dict get $fractions DAC_FIXED] - 0.856) < 1e-12 && abs([dict get $fractions DAC_BIT0] - 0.018) < 1e-12
        && abs([dict get $fractions DAC_BIT3] - 0.144) < 1e-12 && abs([dict get $fractions DAC_BIT2] - 0.072) < 1e-12}
}
fails dac_fractions_missing_code {
    blocks::dac_fractions [dict remove [servo_currents 0.856 {0.018 0.036 0.072 0.144}] 4]
} {code 4 is missing}
fails dac_fractions_dead_bit {blocks::dac_fractions [servo_currents 0.856 {0.018 0 0.072 0.144}]} {bit 1 adds no}

proc pair_current {conductance cubic u} {
    return [expr {$conductance * $u * (1 + $cubic * $u * $u)}]
}
check unit_cubic_known {
    set cubic [blocks::unit_cubic [pair_current 3.3e-5 0.02 0.1] [pair_current 3.3e-5 0.02 0.5]]
    expr {abs($cubic - 0.02) < 1e-12}
}
check unit_cubic_negative {
    set cubic [blocks::unit_cubic [pair_current 3.3e-5 -0.05 0.1] [pair_current 3.3e-5 -0.05 0.5]]
    expr {abs($cubic + 0.05) < 1e-12}
}
fails unit_cubic_wrong_way {blocks::unit_cubic -3.3e-6 -1.6e-5} {wrong way}

check unit_overdrive_known {
    set overdrive [blocks::unit_overdrive 3.2e-7 [expr {3.2e-7 * (1 + 0.01 / 0.5)}]]
    expr {abs($overdrive - 0.5) < 1e-9}
}
fails unit_overdrive_swapped {blocks::unit_overdrive [expr {3.2e-7 * 1.02}] 3.2e-7} {no gate sensitivity}

# a first-order lag at 20 MHz seen at 100 kHz: |1 - H| = x / sqrt(1 + x^2)
check track_bandwidth_known {
    set x [expr {1e5 / 2e7}]
    set bandwidth [blocks::track_bandwidth [expr {100 * $x / sqrt(1 + $x * $x)}] 1e5]
    expr {abs($bandwidth / 2e7 - 1) < 1e-6}
}
check track_bandwidth_slower {
    set x [expr {1e5 / 5e6}]
    set bandwidth [blocks::track_bandwidth [expr {100 * $x / sqrt(1 + $x * $x)}] 1e5]
    expr {abs($bandwidth / 5e6 - 1) < 1e-6}
}
fails track_bandwidth_exact {blocks::track_bandwidth 0 1e5} {out of range}
fails track_bandwidth_lost {blocks::track_bandwidth 120 1e5} {out of range}

# 1 uA/rtHz flat into 10 mohm is 10 nV/rtHz; 1/f below 10 kHz adds its own power
check noise_density_flat {
    lassign [log_grid 10 1e6 50 {f {expr {1e-6}}}] freqs values
    expr {abs([blocks::noise_density $freqs $values 1e6] / 1e-8 - 1) < 1e-3}
}
check noise_density_flicker_raises {
    lassign [log_grid 10 1e6 50 {f {expr {1e-6 * sqrt(1 + 1e4 / $f)}}}] freqs values
    set density [blocks::noise_density $freqs $values 1e6]
    set expected [expr {1e-8 * sqrt(1 + 1e4 * log(1e5) / (1e6 - 10))}]
    expr {abs($density / $expected - 1) < 0.01}
}
# Gain noise: 1 uA/rtHz (10 nV/rtHz) without a drop; 5 uA/rtHz at the worst drop is 49 nV/rtHz of
# gain noise, so 1e-8 * sqrt(24) / 0.125 a root hertz
proc flat_record {current} {
    lassign [log_grid 10 1e6 50 [list f [list expr $current]]] freqs values
    return [dict create frequency $freqs inoise_spectrum $values]
}
check gain_noise_worst_negative {
    lassign [blocks::gain_noise [dict create 0 [flat_record 1e-6] 0.125 [flat_record 3e-6] -0.125 [flat_record 5e-6]]] drop gain
    expr {$drop == -0.125 && abs($gain / (1e-8 * sqrt(24) / 0.125) - 1) < 1e-3}
}
check gain_noise_worst_positive {
    lassign [blocks::gain_noise [dict create 0 [flat_record 1e-6] 0.125 [flat_record 5e-6] -0.125 [flat_record 3e-6]]] drop gain
    expr {$drop == 0.125 && abs($gain / (1e-8 * sqrt(24) / 0.125) - 1) < 1e-3}
}
fails gain_noise_below_floor {
    blocks::gain_noise [dict create 0 [flat_record 2e-6] 0.125 [flat_record 1e-6]]
} {below the no-drop noise}
fails gain_noise_no_floor {blocks::gain_noise [dict create 0.125 [flat_record 1e-6]]} {no noise record at a 0 V drop}
fails gain_noise_column_missing {
    blocks::gain_noise [dict create 0 [flat_record 1e-6] 0.125 [dict create frequency {10 1e6}]]
} {has no inoise_spectrum column}
fails parameters_figure_missing {blocks::parameters [measure::figures "h1_re_1m = 1\n"] {} {}} {h1_im_1m is missing}

# datasheet row table
check datasheet_values_good {
    set values [datasheet::read_values [case datasheet_values.csv]]
    expr {[llength $values] == 8 && [lindex $values 3 2] == 11.07 && [lindex $values 4 1] eq "typical sample 1"}
}
fails datasheet_values_missing {datasheet::read_values [case no_such_values.csv]} {not found}
fails datasheet_values_garbled {datasheet::read_values [case datasheet_values_garbled.csv]} {-1.0x is not a number}
fails datasheet_values_short {datasheet::read_values [case datasheet_values_short.csv]} {expected 5 fields, found 4}
fails datasheet_values_header {datasheet::read_values [case datasheet_values_header.csv]} {header}
check datasheet_rows_read {
    set rows [datasheet::read_rows [list [case datasheet_rows.toml]]]
    expr {[dict keys $rows] eq {edge thd_mismatch range_stretch} && [dict get $rows edge min] == -12
        && [dict get $rows thd_mismatch samples] == 2 && [dict get $rows range_stretch stretch] eq "true"}
}
fails datasheet_rows_twice {datasheet::read_rows [list [case datasheet_rows_twice.toml]]} {edge is defined twice}
# worst picks the least margin whichever order the values come in
check datasheet_worst_max_both_orders {
    expr {[datasheet::worst {-60.4 -56.3} {max -50}] == -56.3 && [datasheet::worst {-56.3 -60.4} {max -50}] == -56.3}
}
check datasheet_worst_min_both_orders {
    expr {[datasheet::worst {71.2 69.5} {min 67}] == 69.5 && [datasheet::worst {69.5 71.2} {min 67}] == 69.5}
}
check datasheet_worst_window_both_orders {
    expr {[datasheet::worst {-11.1 10.5} {min -12 max 12}] == -11.1 && [datasheet::worst {10.5 -11.1} {min -12 max 12}] == -11.1
        && [datasheet::worst {11.07 -1.0} {min -12 max 12}] == 11.07}
}
fails datasheet_worst_no_limit {datasheet::worst {1 2} {}} {neither min nor max}
check datasheet_table_cells {
    set table [datasheet::table [datasheet::read_rows [list [case datasheet_rows.toml]]] \
        [datasheet::read_values [case datasheet_values.csv]] msense]
    expr {[string first "     - -11.1\n     - 11.07\n" $table] > 0 && [string first "-56.3 (worst of 2)" $table] > 0
        && [string first "-50 dBc or less" $table] > 0 && [string first "model, stretch" $table] > 0
        && [string first "     - not run\n     - not run\n" $table] > 0}
}
fails datasheet_table_row_without_value {
    datasheet::table [datasheet::read_rows [list [case datasheet_rows.toml]]] \
        [lrange [datasheet::read_values [case datasheet_values.csv]] 0 5] msense
} {range_stretch has no value}

# model records
check records_folder_temperature {
    expr {[records::folder_temperature typical_temp_55.0] == 55 && [records::folder_temperature typical_temp_-5] == -5}
}
fails records_folder_without_temperature {records::folder_temperature typical} {cannot read a temperature}
# Edge errors that fall 1.8% a code from +x at code 0, so the best code is the one nearest x / 1.8.
proc code_sweep {offset} {
    set errors {}
    for {set code 0} {$code < 16} {incr code} {
        lappend errors [expr {$offset + 1.8 * ($code - 8)}]
    }
    return $errors
}
check records_trim_held_from_27c {
    set errors [dict create 110 [list [code_sweep 3.6] [code_sweep 3.6]] 27 [list [code_sweep -5.4] [code_sweep -5.4]] \
        0 [list [code_sweep -7.2] [code_sweep -7.2]]]
    set rows [records::trim_rows $errors]
    expr {[lindex $rows 0] eq "0 11 -1.800 -1.800 12" && [lindex $rows 1] eq "27 11 0.000 0.000 11"
        && [lindex $rows 2] eq "110 11 9.000 9.000 6"}
}
fails records_trim_without_27c {records::trim_rows [dict create 0 [list [code_sweep 0] [code_sweep 0]]]} {no run at 27 C}
check records_rst_table {
    expr {[records::rst_table "a b" {"1 2"}] eq ".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - 1\n     - 2\n"}
}

if {$testsFailed == 0} { file delete -force $scratch }

puts "$testsPassed passed, $testsFailed failed"
exit [expr {$testsFailed > 0}]
