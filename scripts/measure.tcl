# Waveform and spectrum measurements for the msense benches

namespace eval measure {
    namespace export read_wrdata thd_dbc noise_rms trim_code best_code figures figure is_number
}

# Plain decimal or exponent form only, so NaN and Inf are refused
proc measure::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc measure::check_numbers {what values} {
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            error "$what: entry $index is not a number: \"$value\""
        }
        incr index
    }
}

# ngspice wrdata with wr_singlescale and wr_vecnames
proc measure::read_wrdata {path} {
    if {![file exists $path]} {
        error "wrdata file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number [string trim $line]]
        }
    }
    if {[llength $lines] == 0} {
        error "wrdata file is empty: $path"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0 1]]
    if {[llength $lines] < 2} {
        error "wrdata file has a header but no data rows: $path"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] columns, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![is_number $field]} {
                error "$path line $number: \"$field\" in column $name is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Amplitudes of the fundamental and harmonics 2 to 9, as far as the record resolves them
proc measure::harmonics {times values f0} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "thd: [llength $times] times but [llength $values] values"
    }
    if {$count < 4} {
        error "thd: only $count samples"
    }
    check_numbers "thd times" $times
    check_numbers "thd values" $values
    if {![is_number $f0] || $f0 <= 0} {
        error "thd: fundamental must be a positive number, got \"$f0\""
    }

    # uniform steps
    set step [expr {double([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "thd: times do not increase"
    }
    for {set i 1} {$i < $count} {incr i} {
        set delta [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        if {abs($delta - $step) > 1e-3 * $step} {
            error "thd: non-uniform time step at sample $i ($delta s against $step s)"
        }
    }

    # Linearized records carry both ends, so the last sample may repeat the first
    # one period later. Take whichever length spans a whole number of periods.
    set best {}
    foreach length [list $count [expr {$count - 1}]] {
        set periods [expr {$length * $step * $f0}]
        set miss [expr {abs($periods - round($periods))}]
        if {round($periods) >= 1 && ($best eq "" || $miss < [lindex $best 1])} {
            set best [list $length $miss [expr {round($periods)}]]
        }
    }
    lassign $best length miss cycles
    if {$best eq "" || $miss > 1e-3} {
        error "thd: record of $count samples at $step s is not a whole number of periods of $f0 Hz"
    }

    # mean removal
    set samples [lrange $values 0 [expr {$length - 1}]]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $length}]

    # DFT at the fundamental and harmonic bins
    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= 9} {incr harmonic} {
        set bin [expr {$harmonic * $cycles}]
        if {2 * $bin >= $length} {
            break
        }
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $samples {
            set phase [expr {2.0 * $pi * (($bin * $n) % $length) / $length}]
            set real [expr {$real + ($value - $mean) * cos($phase)}]
            set imaginary [expr {$imaginary - ($value - $mean) * sin($phase)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $length}]
    }
    return $amplitudes
}

# Total harmonic distortion (harmonics 2 to 9) in dBc
proc measure::thd_dbc {times values f0} {
    set amplitudes [harmonics $times $values $f0]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental == 0} {
        error "thd: fundamental amplitude at $f0 Hz is zero"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        if {$amplitude >= $fundamental} {
            error "thd: a harmonic is as large as the fundamental at $f0 Hz"
        }
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power == 0} {
        error "thd: no harmonic content, THD is minus infinity"
    }
    return [expr {20.0 * log10(sqrt($power) / $fundamental)}]
}

# One harmonic against the fundamental in dBc
proc measure::harmonic_dbc {times values f0 order} {
    if {![string is integer -strict $order] || $order < 2 || $order > 9} {
        error "harmonic: order must be a whole number from 2 to 9, got \"$order\""
    }
    set amplitudes [harmonics $times $values $f0]
    if {$order > [llength $amplitudes]} {
        error "harmonic: the record does not resolve harmonic $order of $f0 Hz"
    }
    set fundamental [lindex $amplitudes 0]
    set amplitude [lindex $amplitudes [expr {$order - 1}]]
    if {$fundamental == 0} {
        error "harmonic: fundamental amplitude at $f0 Hz is zero"
    }
    if {$amplitude == 0} {
        error "harmonic: harmonic $order is exactly zero, its level is minus infinity"
    }
    return [expr {20.0 * log10($amplitude / $fundamental)}]
}

# Integral of a power density over one segment, as a power law between its ends
proc measure::segment_power {fa sa fb sb} {
    if {$sa == 0 || $sb == 0} {
        return [expr {0.5 * ($sa + $sb) * ($fb - $fa)}]
    }
    set logratio [expr {log($fb / $fa)}]
    set slope [expr {log($sb / $sa) / $logratio}]
    set b [expr {$slope + 1.0}]

    # Close to 1/f the closed form cancels, so use its series
    if {abs($b * $logratio) < 1e-6} {
        return [expr {$sa * $fa * $logratio * (1.0 + 0.5 * $b * $logratio)}]
    }
    return [expr {$sa * $fa * (pow($fb / $fa, $b) - 1.0) / $b}]
}

# Power density at f inside a segment, by the same law
proc measure::segment_value {fa sa fb sb f} {
    if {$sa == 0 || $sb == 0} {
        return [expr {$sa + ($sb - $sa) * ($f - $fa) / ($fb - $fa)}]
    }
    set slope [expr {log($sb / $sa) / log($fb / $fa)}]
    return [expr {$sa * pow($f / $fa, $slope)}]
}

# RMS noise over [f1, f2] from a density in V/rtHz
proc measure::noise_rms {freqs density f1 f2} {
    set count [llength $freqs]
    if {$count != [llength $density]} {
        error "noise: $count frequencies but [llength $density] density values"
    }
    if {$count < 2} {
        error "noise: fewer than two points in the spectrum"
    }
    check_numbers "noise frequencies" $freqs
    check_numbers "noise density" $density
    if {![is_number $f1] || ![is_number $f2] || $f1 <= 0 || $f2 <= $f1} {
        error "noise: band \[$f1, $f2\] must satisfy 0 < f1 < f2"
    }
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0 && [lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "noise: frequencies do not increase at point $i"
        }
        if {[lindex $density $i] < 0} {
            error "noise: negative density at point $i"
        }
    }
    if {[lindex $freqs 0] <= 0} {
        error "noise: frequencies must be positive"
    }

    # band coverage
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$first > $f1 * (1.0 + 1e-6) || $last < $f2 * (1.0 - 1e-6)} {
        error "noise: spectrum from $first Hz to $last Hz does not cover \[$f1, $f2\] Hz"
    }
    set low [expr {max($f1, $first)}]
    set high [expr {min($f2, $last)}]

    set power 0.0
    for {set i 1} {$i < $count} {incr i} {
        set fa [lindex $freqs [expr {$i - 1}]]
        set fb [lindex $freqs $i]
        if {$fb <= $low || $fa >= $high} {
            continue
        }
        set da [lindex $density [expr {$i - 1}]]
        set db [lindex $density $i]
        set sa [expr {$da * $da}]
        set sb [expr {$db * $db}]
        set start $fa
        set end $fb
        set sstart $sa
        set send $sb
        if {$fa < $low} {
            set start $low
            set sstart [segment_value $fa $sa $fb $sb $low]
        }
        if {$fb > $high} {
            set end $high
            set send [segment_value $fa $sa $fb $sb $high]
        }
        set power [expr {$power + [segment_power $start $sstart $end $send]}]
    }
    return [expr {sqrt($power)}]
}

# First frequency at which a response in dB, relative to its passband, falls through level.
# Interpolated linearly in dB against log frequency.
proc measure::edge_frequency {freqs response level} {
    set count [llength $freqs]
    if {$count != [llength $response]} {
        error "edge: $count frequencies but [llength $response] response values"
    }
    if {$count < 2} {
        error "edge: fewer than two points in the response"
    }
    check_numbers "edge frequencies" $freqs
    check_numbers "edge response" $response
    if {[lindex $response 0] <= $level} {
        error "edge: the response starts at or below $level dB"
    }
    for {set i 1} {$i < $count} {incr i} {
        set fa [lindex $freqs [expr {$i - 1}]]
        set fb [lindex $freqs $i]
        if {$fa <= 0 || $fb <= $fa} {
            error "edge: frequencies must be positive and increasing at point $i"
        }
        set ra [lindex $response [expr {$i - 1}]]
        set rb [lindex $response $i]
        if {$rb <= $level} {
            set fraction [expr {($ra - $level) / ($ra - $rb)}]
            return [expr {$fa * pow($fb / $fa, $fraction)}]
        }
    }
    error "edge: the response never falls to $level dB"
}

# Trim code with the smallest worse-range edge error
proc measure::trim_code {errors_1m errors_500k} {
    foreach name {errors_1m errors_500k} {
        set list [set $name]
        if {[llength $list] != 16} {
            error "trim: $name has [llength $list] entries, 16 expected"
        }
        check_numbers "trim $name" $list
    }

    set errors [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set errors $code [list [lindex $errors_1m $code] [lindex $errors_500k $code]]
    }
    return [best_code $errors]
}

# The code of least worst range error among those measured, a dict of code to {1 MHz, 500 kHz}
proc measure::best_code {errors} {
    if {[dict size $errors] == 0} {
        error "trim: no code measured"
    }
    foreach code [dict keys $errors] {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "trim: code \"$code\" is not one of 0 to 15"
        }
    }
    set best -1
    set bestError 0.0
    foreach code [lsort -integer [dict keys $errors]] {
        set pair [dict get $errors $code]
        if {[llength $pair] != 2} {
            error "trim: code $code has [llength $pair] errors, 2 expected"
        }
        check_numbers "trim code $code" $pair
        lassign $pair error1m error500k
        set worst [expr {max(abs($error1m), abs($error500k))}]
        if {$best < 0 || $worst < $bestError} {
            set best $code
            set bestError $worst
        } elseif {$worst == $bestError} {
            # ties go to the code nearest mid-scale, then the lower one
            if {abs($code - 8) < abs($best - 8)} {
                set best $code
            }
        }
    }
    return $best
}

# name = number lines as written by ngspice print
proc measure::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "figure $name has a value that is not a number: \"$value\""
            }
            dict set result $name $value
        }
    }
    return $result
}

proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}
