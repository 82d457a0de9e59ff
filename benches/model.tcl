# Model parameters from block runs at the corner, then the model's edge and dynamic range

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts model.tcl]

namespace eval blocks {
    variable pi [expr {acos(-1.0)}]

    # the fixture's references, at which the time constants are taken
    variable irefNominal 10e-6
    variable vrefNominal 0.3

    # drop across the sense resistor per ampere of iload in the noise deck
    variable senseOhm 0.01

    # differential voltages of the linearity pair, and the probe units' step
    variable pairLow 0.1
    variable pairHigh 0.5
    variable probeStep 0.01
}

# Time constant and amplifier lag of one integrator from its response h = re + j im at freq.
# The block is gain/(1 + j w tau) followed by a lag 1/(1 + j w lag), so
# gain/h = 1 - w^2 tau lag + j w tau.
proc blocks::integrator_fit {re im gain freq} {
    variable pi
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0} {
        error "integrator response is zero at $freq Hz"
    }
    set w [expr {2 * $pi * $freq}]
    set inverseRe [expr {$gain * $re / $magnitude}]
    set inverseIm [expr {-$gain * $im / $magnitude}]
    set tau [expr {$inverseIm / $w}]
    if {$tau <= 0} {
        error "integrator response at $freq Hz does not lag (tau $tau s)"
    }
    set lag [expr {(1 - $inverseRe) / ($w * $w * $tau)}]
    if {$lag <= 0} {
        error "integrator response at $freq Hz leads its ideal one (lag $lag s), so it has no amplifier pole"
    }
    return [list $tau [expr {1 / (2 * $pi * $lag)}]]
}

# DAC fractions of iref from the servo current at codes 0, 1, 2, 4 and 8
proc blocks::dac_fractions {currents} {
    variable irefNominal
    foreach code {0 1 2 4 8} {
        if {![dict exists $currents $code]} {
            error "servo current at code $code is missing"
        }
        if {[dict get $currents $code] <= 0} {
            error "servo current at code $code is not positive"
        }
    }
    set fixed [expr {[dict get $currents 0] / $irefNominal}]
    set result [dict create DAC_FIXED $fixed]
    foreach bit {0 1 2 3} code {1 2 4 8} {
        set weight [expr {[dict get $currents $code] / $irefNominal - $fixed}]
        if {$weight <= 0} {
            error "trim bit $bit adds no servo current"
        }
        dict set result DAC_BIT$bit $weight
    }
    return $result
}

# Cubic term of a bootstrapped pair, i = G u (1 + a u^2), from its currents at two voltages
proc blocks::unit_cubic {lowCurrent highCurrent} {
    variable pairLow
    variable pairHigh
    set low [expr {$lowCurrent / $pairLow}]
    set high [expr {$highCurrent / $pairHigh}]
    if {$low <= 0 || $high <= 0} {
        error "linearity pair conducts the wrong way ($lowCurrent A, $highCurrent A)"
    }
    set ratio [expr {$high / $low}]
    return [expr {($ratio - 1) / ($pairHigh * $pairHigh - $ratio * $pairLow * $pairLow)}]
}

# Overdrive G / (dG/dVgate) from two probe units, the second with its gate one step higher
proc blocks::unit_overdrive {current raisedCurrent} {
    variable probeStep
    if {$current <= 0 || $raisedCurrent <= $current} {
        error "probe units give no gate sensitivity ($current A, then $raisedCurrent A)"
    }
    return [expr {$probeStep * $current / ($raisedCurrent - $current)}]
}

# Bandwidth of a first-order lag whose error |1 - H| at freq is the gate line's, in percent
proc blocks::track_bandwidth {errorPct freq} {
    set error [expr {$errorPct / 100.0}]
    if {$error <= 0 || $error >= 1} {
        error "gate line tracking error $errorPct% at $freq Hz is out of range"
    }
    return [expr {$freq * sqrt(1 / ($error * $error) - 1)}]
}

# White input density with the same power from 10 Hz to the edge as the channel's own
proc blocks::noise_density {freqs inputNoise edge} {
    variable senseOhm
    set rms [measure::noise_rms $freqs $inputNoise 10 $edge]
    return [expr {$senseOhm * $rms / sqrt($edge - 10)}]
}

# Input density of the record at one drop, from a dict of drop to columns
proc blocks::record_density {records drop} {
    if {![dict exists $records $drop]} {
        error "no noise record at a $drop V drop"
    }
    set columns [dict get $records $drop]
    foreach name {frequency inoise_spectrum} {
        if {![dict exists $columns $name]} {
            error "noise record at a $drop V drop has no $name column"
        }
    }
    return [noise_density [dict get $columns frequency] [dict get $columns inoise_spectrum] 1e6]
}

# Worst drop of the records and the relative gain noise in 1/rtHz that it carries over the
# no-drop floor
proc blocks::gain_noise {records} {
    set floor [record_density $records 0]
    set worst -1
    foreach drop [dict keys $records] {
        if {$drop == 0} {
            continue
        }
        set density [record_density $records $drop]
        if {$density > $worst} {
            set worst $density
            set worstDrop $drop
        }
    }
    if {$worst < 0} {
        error "no noise record at a drop other than 0"
    }
    if {$worst < $floor} {
        error "noise at a $worstDrop V drop is below the no-drop noise"
    }
    return [list $worstDrop [expr {sqrt($worst * $worst - $floor * $floor) / abs($worstDrop)}]]
}

# Every model parameter from the block run's figures, the noise record and the channel's ac run
proc blocks::parameters {figures noiseColumns channel} {
    set result [dict create]
    foreach range {1m 500k} freq {1e6 5e5} {
        foreach stage {1 2 3} gain {8 1 2} {
            set re [measure::figure $figures h${stage}_re_$range]
            set im [measure::figure $figures h${stage}_im_$range]
            lassign [integrator_fit $re $im $gain $freq] tau pole
            set suffix [string toupper $range]
            dict set result TAU${stage}_$suffix $tau
            dict set result POLE${stage}_$suffix $pole
        }
    }

    set currents [dict create]
    foreach code {0 1 2 4 8} {
        dict set currents $code [measure::figure $figures iservo_$code]
    }
    set result [dict merge $result [dac_fractions $currents]]
    dict set result VREF_NOM $blocks::vrefNominal
    dict set result IREF_NOM $blocks::irefNominal

    dict set result NOISE_DENSITY [record_density $noiseColumns 0]
    dict set result GAIN_NOISE [lindex [gain_noise $noiseColumns] 1]

    dict set result UNIT_CUBIC [unit_cubic [measure::figure $figures pair_low] \
        [measure::figure $figures pair_high]]
    dict set result TRACK_HZ [track_bandwidth [dict get $channel cm_vc_err_100k_pct] 1e5]
    dict set result UNIT_OVERDRIVE [unit_overdrive [measure::figure $figures probe1] \
        [measure::figure $figures probe2]]
    dict set result SUPPLY_CURRENT [measure::figure $figures idd]
    return $result
}

proc blocks::write_parameters {path parameters corner} {
    set lines [list "# model parameters at corner $corner, written by benches/model.tcl from block runs"]
    dict for {name value} $parameters {
        lappend lines [format "%s %.9g" $name $value]
    }
    trim::write_text $path "[join $lines \n]\n"
}

proc blocks::main {root} {
    set folder [file normalize [trim::environment SIGNOFF_DIR]]
    set header [file normalize [trim::environment SIGNOFF_HEADER]]
    set netlist [file normalize [trim::environment SIGNOFF_NETLIST]]
    set corner [trim::environment SIGNOFF_CORNER]

    # block runs
    set bench [trim::read_text [file join $root benches model_blocks.sp]]
    set deck [trim::build_deck $bench $header $netlist $root 8 0]
    set names {iservo_0 iservo_1 iservo_2 iservo_4 iservo_8 idd probe1 probe2 pair_low pair_high
        h1_re_1m h1_im_1m h2_re_1m h2_im_1m h3_re_1m h3_im_1m
        h1_re_500k h1_im_500k h2_re_500k h2_im_500k h3_re_500k h3_im_500k}
    set figures [trim::run_deck $folder model_blocks $deck $names]

    # channel noise density from .noise at each drop; the gain noise is fitted at the worst one
    set bench [trim::read_text [file join $root benches noise.sp]]
    set deck [trim::build_deck $bench $header $netlist $root 8 0]
    trim::run_deck $folder model_noise $deck {}
    set noise [dict create]
    foreach {name drop} {noise_0 0 noise_p125 0.125 noise_m125 -0.125} {
        dict set noise $drop [measure::read_wrdata [file join $folder $name.dat]]
    }
    set worstDrop [lindex [gain_noise $noise] 0]

    # transistors' edges at code 8, and the gate line's tracking of the input common mode, which
    # the channel's gate bootstrap cells load as the block runs cannot
    set bench [trim::read_text [file join $root benches ac.sp]]
    set deck [trim::build_deck $bench $header $netlist $root 8 0]
    set transistors [trim::run_deck $folder model_ac $deck {edge_dev_1m_pct edge_dev_500k_pct cm_vc_err_100k_pct}]

    set parameters [parameters $figures $noise $transistors]
    set parameterFile [file join $folder parameters.txt]
    write_parameters $parameterFile $parameters $corner

    # the model
    # 10 ns steps move the edge by under 0.01% against 1 ns and cut the noise record's run from
    # about 100 s to 11 s
    model::compile [dict merge [model::read_parameters $parameterFile] {STEP 1e-8}] $folder
    set edge1m [dict get [model::run $folder edge_1m {+edge +code=8 +sel=0}] edge_hz]
    set edge500k [dict get [model::run $folder edge_500k {+edge +code=8 +sel=1}] edge_hz]
    set quietRun [model::run $folder noise {+noise +code=8 +sel=0}]
    set noiseRun [model::run $folder noise_drop [list +noise +code=8 +sel=0 +drop=$worstDrop]]

    set transistor1m [expr {1e6 * (1 + [dict get $transistors edge_dev_1m_pct] / 100)}]
    set transistor500k [expr {5e5 * (1 + [dict get $transistors edge_dev_500k_pct] / 100)}]
    puts [format "model_edge_1m_hz = %.6g" $edge1m]
    puts [format "transistor_edge_1m_hz = %.6g" $transistor1m]
    puts [format "model_edge_500k_hz = %.6g" $edge500k]
    puts [format "transistor_edge_500k_hz = %.6g" $transistor500k]
    puts [format "edge_agree_1m_pct = %.4f" [expr {($edge1m / $transistor1m - 1) * 100}]]
    puts [format "edge_agree_500k_pct = %.4f" [expr {($edge500k / $transistor500k - 1) * 100}]]
    puts [format "noise_model_no_drop_uvrms = %.4g" [expr {[dict get $quietRun noise_vrms] * 1e6}]]
    puts [format "dr_no_drop_db = %.3f" [dict get $quietRun dr_db]]
    puts [format "noise_model_uvrms = %.4g" [expr {[dict get $noiseRun noise_vrms] * 1e6}]]
    puts [format "noise_model_drop_mv = %.4g" [expr {$worstDrop * 1e3}]]
    puts [format "dr_db = %.3f" [dict get $noiseRun dr_db]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main $root} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
