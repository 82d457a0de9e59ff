# Tests for the msense_channel model, its testbench and scripts/model.tcl

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $projectRoot tests cases]
source [file join $projectRoot scripts model.tcl]

source [file join $projectRoot tests harness.tcl]

proc relative {value expected} {
    return [expr {abs($value / double($expected) - 1.0)}]
}

# Reference answers from the ladder's state equations, with complex numbers as {real imaginary}
namespace eval ladder {
    variable pi [expr {acos(-1.0)}]
    # C2 transcapacitor over C1 + C2, as in the model
    variable k13 [expr {0.898 / 8.20}]
}

proc ladder::fraction {parameters code} {
    set fraction [dict get $parameters DAC_FIXED]
    foreach bit {0 1 2 3} {
        if {($code >> $bit) & 1} {
            set fraction [expr {$fraction + [dict get $parameters DAC_BIT$bit]}]
        }
    }
    return $fraction
}

# States x1 x2 x3 v1 v2 v3. Returns {A B AR}: the state matrix, the input column of vin, and the
# resistive part of A that the gate line modulates. The testbench runs at iref 10 uA and vref 0.3 V.
proc ladder::system {parameters code sel} {
    variable pi
    variable k13
    set range [expr {$sel ? "500K" : "1M"}]
    set scale [expr {(0.3 / [dict get $parameters VREF_NOM]) * ([dict get $parameters IREF_NOM] / 10e-6)
        * ([dict get $parameters DAC_FIXED] + [dict get $parameters DAC_BIT3]) / [fraction $parameters $code]}]
    foreach k {1 2 3} {
        set tau$k [expr {[dict get $parameters TAU${k}_$range] * $scale}]
        set a$k [expr {2.0 * $pi * [dict get $parameters POLE${k}_$range]}]
    }
    set A [lrepeat 6 [lrepeat 6 0.0]]
    set AR $A

    # integrator1 and integrator3 carry the transcapacitor's share of the other's output slope
    lset AR 0 3 [expr {-1.0 / $tau1}]
    lset AR 0 4 [expr {-2.0 / $tau1}]
    lset AR 1 3 [expr {1.0 / $tau2}]
    lset AR 1 5 [expr {-1.0 / $tau2}]
    lset AR 2 4 [expr {2.0 / $tau3}]
    lset AR 2 5 [expr {-1.0 / $tau3}]
    set A $AR
    foreach k {1 2 3} {
        set i [expr {$k - 1}]
        lset A [expr {$i + 3}] $i [set a$k]
        lset A [expr {$i + 3}] [expr {$i + 3}] [expr {-[set a$k]}]
    }
    lset A 0 2 [expr {$k13 * $a3}]
    lset A 0 5 [expr {[lindex $A 0 5] - $k13 * $a3}]
    lset A 2 0 [expr {$k13 * $a1}]
    lset A 2 3 [expr {[lindex $A 2 3] - $k13 * $a1}]
    set B [list [expr {8.0 / $tau1}] 0.0 0.0 0.0 0.0 0.0]
    return [list $A $B $AR]
}

# Solves M x = b for complex M and b, by elimination with partial pivoting
proc ladder::solve {M b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset M $i [concat [lindex $M $i] [list [lindex $b $i]]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        set best -1.0
        for {set row $column} {$row < $n} {incr row} {
            lassign [lindex $M $row $column] re im
            if {hypot($re, $im) > $best} {
                set best [expr {hypot($re, $im)}]
                set pivot $row
            }
        }
        if {$best == 0.0} {
            error "singular system"
        }
        set swap [lindex $M $column]
        lset M $column [lindex $M $pivot]
        lset M $pivot $swap
        lassign [lindex $M $column $column] pr pi
        set norm [expr {$pr * $pr + $pi * $pi}]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            lassign [lindex $M $row $column] er ei
            set fr [expr {($er * $pr + $ei * $pi) / $norm}]
            set fi [expr {($ei * $pr - $er * $pi) / $norm}]
            for {set j $column} {$j <= $n} {incr j} {
                lassign [lindex $M $column $j] cr ci
                lassign [lindex $M $row $j] rr ri
                lset M $row $j [list [expr {$rr - $fr * $cr + $fi * $ci}] [expr {$ri - $fr * $ci - $fi * $cr}]]
            }
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        lassign [lindex $M $row $n] sr si
        for {set j [expr {$row + 1}]} {$j < $n} {incr j} {
            lassign [lindex $M $row $j] mr mi
            lassign [lindex $x $j] xr xi
            set sr [expr {$sr - $mr * $xr + $mi * $xi}]
            set si [expr {$si - $mr * $xi - $mi * $xr}]
        }
        lassign [lindex $M $row $row] dr di
        set norm [expr {$dr * $dr + $di * $di}]
        lset x $row [list [expr {($sr * $dr + $si * $di) / $norm}] [expr {($si * $dr - $sr * $di) / $norm}]]
    }
    return $x
}

# (j w - A) as a complex matrix
proc ladder::resolvent {A w} {
    set M {}
    set n [llength $A]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            lappend row [list [expr {-[lindex $A $i $j]}] [expr {$i == $j ? $w : 0.0}]]
        }
        lappend M $row
    }
    return $M
}

proc ladder::complex {vector} {
    return [lmap value $vector {list $value 0.0}]
}

# vout = v3 for a vin phasor of 1
proc ladder::response {system f} {
    variable pi
    lassign $system A B
    set x [solve [resolvent $A [expr {2.0 * $pi * $f}]] [complex $B]]
    lassign [lindex $x 5] re im
    return [expr {hypot($re, $im)}]
}

# -3 dB edge against the gain at 100 kHz, found as the testbench finds it
proc ladder::edge {system} {
    set reference [response $system 100e3]
    set low 100e3
    set high $low
    while {1} {
        set low $high
        set high [expr {$high * 1.1}]
        if {[response $system $high] / $reference <= sqrt(0.5)} {
            break
        }
    }
    while {$high - $low > 1e-10 * $low} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[response $system $middle] / $reference > sqrt(0.5)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Integral of |H|^2 over positive frequencies in Hz, from the Lyapunov equation
# A P + P A' + B B' = 0, which gives it as P(v3, v3) / 2
proc ladder::power_integral {system} {
    lassign $system A B
    set n [llength $A]
    set M {}
    set b {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set row [lrepeat [expr {$n * $n}] {0.0 0.0}]
            for {set k 0} {$k < $n} {incr k} {
                set index [expr {$k * $n + $j}]
                lset row $index [list [expr {[lindex $row $index 0] + [lindex $A $i $k]}] 0.0]
                set index [expr {$i * $n + $k}]
                lset row $index [list [expr {[lindex $row $index 0] + [lindex $A $j $k]}] 0.0]
            }
            lappend M $row
            lappend b [list [expr {-[lindex $B $i] * [lindex $B $j]}] 0.0]
        }
    }
    set P [solve $M $b]
    return [expr {0.5 * [lindex $P [expr {5 * $n + 5}] 0]}]
}

# Second harmonic against the fundamental (dBc) from the gate line, to first order: the units'
# conductance moves by (vline - vicm) / UNIT_OVERDRIVE, and vicm moves by half the drop
proc ladder::hd2_dbc {parameters code sel level f} {
    variable pi
    lassign [system $parameters $code $sel] A B AR
    set drop [expr {0.5 * $level}]
    set w [expr {2.0 * $pi * $f}]
    set x0 [solve [resolvent $A $w] [complex [lmap value $B {expr {$value * $drop}}]]]

    # modulation phasor (1 - L) drop / 2 / overdrive, L the gate line's lag
    set ratio [expr {$f / [dict get $parameters TRACK_HZ]}]
    set lr [expr {$ratio * $ratio / (1.0 + $ratio * $ratio)}]
    set li [expr {$ratio / (1.0 + $ratio * $ratio)}]
    set scale [expr {0.5 * $drop / [dict get $parameters UNIT_OVERDRIVE]}]
    set mr [expr {$lr * $scale}]
    set mi [expr {$li * $scale}]

    # forcing at 2f is half the product of the modulation with the modulated rates
    set forcing {}
    for {set i 0} {$i < 6} {incr i} {
        set wr [expr {[lindex $B $i] * $drop}]
        set wi 0.0
        for {set j 0} {$j < 6} {incr j} {
            lassign [lindex $x0 $j] xr xi
            set wr [expr {$wr + [lindex $AR $i $j] * $xr}]
            set wi [expr {$wi + [lindex $AR $i $j] * $xi}]
        }
        lappend forcing [list [expr {0.5 * ($mr * $wr - $mi * $wi)}] [expr {0.5 * ($mr * $wi + $mi * $wr)}]]
    }
    set x1 [solve [resolvent $A [expr {2.0 * $w}]] $forcing]
    lassign [lindex $x0 5] fr fi
    lassign [lindex $x1 5] sr si
    return [expr {20.0 * log10(hypot($sr, $si) / hypot($fr, $fi))}]
}

# At low frequency every slope is zero, so v1 = v3 and f(v3) = 4 f(vin) with f(u) = u (1 + c u^2).
# Returns {hd3_dbc gain_fundamental} for a sine of the given peak-to-peak level.
proc ladder::static_cubic {cubic level} {
    variable pi
    set count 64
    set amplitude [expr {0.5 * $level}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set vin [expr {$amplitude * sin(2.0 * $pi * $n / $count)}]
        set target [expr {4.0 * $vin * (1.0 + $cubic * $vin * $vin)}]
        set v $target
        for {set iteration 0} {$iteration < 50} {incr iteration} {
            set v [expr {$v - ($v + $cubic * $v * $v * $v - $target) / (1.0 + 3.0 * $cubic * $v * $v)}]
        }
        lappend samples $v
    }
    foreach order {1 3} {
        set re 0.0
        set im 0.0
        set n 0
        foreach v $samples {
            set re [expr {$re + $v * cos(2.0 * $pi * $order * $n / $count)}]
            set im [expr {$im - $v * sin(2.0 * $pi * $order * $n / $count)}]
            incr n
        }
        set amplitude$order [expr {2.0 * hypot($re, $im) / $count}]
    }
    return [list [expr {20.0 * log10($amplitude3 / $amplitude1)}] [expr {$amplitude1 / (0.5 * $level)}]]
}

# runs

set scratch [file join [file dirname $cases] model_scratch]
file delete -force $scratch
file mkdir $scratch

proc build {name parameters} {
    model::compile $parameters [file join $::scratch $name]
}

# Runs a mode and keeps its wall time for the summary
proc measure {build name plusargs} {
    set start [clock milliseconds]
    set figures [model::run [file join $::scratch $build] $name $plusargs]
    dict set ::runTimes "$build $name" [expr {([clock milliseconds] - $start) / 1000.0}]
    return $figures
}

proc note {text} {
    puts "  $text"
}

set runTimes [dict create]
set ideal [model::read_parameters [case model_ideal.params]]

# parameter files
check parameters_ideal {
    expr {[dict size $ideal] == 26 && [dict get $ideal TAU2_1M] == 4.0887185506152e-07
        && [dict get $ideal DAC_BIT3] == 0.144 && [dict get $ideal STEP] == 5e-9}
}
fails parameters_missing_name {model::read_parameters [case model_missing.params]} {lacks TRACK_HZ$}
fails parameters_repeated_name {model::read_parameters [case model_repeated.params]} {line 9: TAU2_500K repeated}
fails parameters_garbled_value {model::read_parameters [case model_garbled.params]} {POLE2_1M is not a number: "1.0e\+0x6"}
fails parameters_unknown_name {model::read_parameters [case model_unknown.params]} {unknown parameter UNIT_OVERDRV}
fails parameters_missing_file {model::read_parameters [case no_such.params]} {not found}

# ideal ladder: the analytic edge of these equations is 1.00093 MHz, and 501.66 kHz in the other
# range, where 100 kHz sits elsewhere on the ripple
build ideal $ideal
set analytic1m [ladder::edge [ladder::system $ideal 8 0]]
set analytic500k [ladder::edge [ladder::system $ideal 8 1]]
set gain1m [ladder::response [ladder::system $ideal 8 0] 100e3]
set edge1m [measure ideal edge_1m {+edge +code=8 +sel=0}]
set edge500k [measure ideal edge_500k {+edge +code=8 +sel=1}]
note "ideal, code 8: edge [dict get $edge1m edge_hz] Hz (analytic $analytic1m), [dict get $edge500k edge_hz] Hz (analytic $analytic500k), gain_100k [dict get $edge1m gain_100k] (analytic $gain1m)"
check edge_ideal_1m {
    expr {[relative [dict get $edge1m edge_hz] $analytic1m] < 0.0005 && [relative [dict get $edge1m edge_hz] 1e6] < 0.001}
}
check edge_ideal_500k {
    expr {[relative [dict get $edge500k edge_hz] $analytic500k] < 0.0005 && [relative [dict get $edge500k edge_hz] 500e3] < 0.005}
}
check gain_ideal_100k {
    expr {[relative [dict get $edge1m gain_100k] 4.0] < 0.005 && [relative [dict get $edge1m gain_100k] $gain1m] < 1e-5}
}

# trim code: the edge follows the DAC fraction; codes 3 and 5 catch any two of bits 0 to 2 swapped
foreach code {0 3 5 15} {
    set analytic [ladder::edge [ladder::system $ideal $code 0]]
    set edge [measure ideal edge_code$code "+edge +code=$code +sel=0"]
    set expected [expr {[ladder::fraction $ideal $code] / [ladder::fraction $ideal 8]}]
    set ratio [expr {[dict get $edge edge_hz] / [dict get $edge1m edge_hz]}]
    note "code $code: edge [dict get $edge edge_hz] Hz (analytic $analytic), ratio to code 8 $ratio (predicted $expected)"
    check edge_code$code {
        expr {[relative [dict get $edge edge_hz] $analytic] < 0.0005 && [relative $ratio $expected] < 0.001
            && ($code < 8 ? $ratio < 0.95 : $ratio > 1.1)}
    }
}
set analytic [ladder::edge [ladder::system $ideal 15 1]]
set edge [measure ideal edge_500k_code15 {+edge +code=15 +sel=1}]
set ratio [expr {[dict get $edge edge_hz] / [dict get $edge500k edge_hz]}]
note "code 15, 500 kHz range: edge [dict get $edge edge_hz] Hz (analytic $analytic), ratio to code 8 $ratio (expected 1.126)"
check edge_500k_code15 {
    expr {[relative [dict get $edge edge_hz] $analytic] < 0.0005 && [relative $ratio 1.126] < 0.005}
}

# amplifier poles: unequal ones, so a pole on the wrong integrator moves the edge
set poles $ideal
foreach {name value} {POLE1_1M 20e6 POLE2_1M 40e6 POLE3_1M 80e6 POLE1_500K 10e6 POLE2_500K 20e6 POLE3_500K 40e6} {
    dict set poles $name $value
}
build poles $poles
foreach sel {0 1} {
    set analytic [ladder::edge [ladder::system $poles 8 $sel]]
    set edge [measure poles edge_sel$sel "+edge +code=8 +sel=$sel"]
    set rise [expr {[dict get $edge edge_hz] / [expr {$sel ? $analytic500k : $analytic1m}] - 1.0}]
    note "poles, sel $sel: edge [dict get $edge edge_hz] Hz (analytic $analytic), [format %.2f [expr {100 * $rise}]]% above the ideal"
    check edge_poles_sel$sel {expr {[relative [dict get $edge edge_hz] $analytic] < 0.0005 && $rise > 0.03 && $rise < 0.05}}
}

# parameter checks at time zero
set unset $ideal
dict unset unset TRACK_HZ
dict set unset POLE3_500K -1e6
dict set unset STEP 3e-8
build unset $unset
fails model_parameter_unset {model::run [file join $scratch unset] fatal {+edge +code=8 +sel=0}} \
    {FATAL.*TRACK_HZ is not set}
check model_parameter_report {
    lassign [model::run_log [file join $scratch unset] fatal {+edge +code=8 +sel=0}] status text
    expr {$status != 0 && [regexp {POLE3_500K = -1e\+06 must be positive} $text]
        && [regexp {STEP = 3e-08 s is too long} $text] && ![regexp {edge_hz} $text]}
}

# plusargs, judged from the testbench's own log
proc judged_run {folder name plusargs} {
    lassign [model::run_log $folder $name $plusargs] status text
    return [model::log_figures $status $text edge $name]
}
foreach {name plusargs pattern} {
    no_mode {+code=8 +sel=0} {exactly one of}
    two_modes {+edge +noise +code=8 +sel=0} {exactly one of}
    code_missing {+edge +sel=0} {\+code=N is missing}
    code_garbled {+edge +code=8x +sel=0} {\+code=8x is not a whole number}
    code_too_high {+edge +code=16 +sel=0} {\+code=16 is not a whole number from 0 to 15}
    sel_garbled {+edge +code=8 +sel=2} {\+sel=2 is not}
    thd_garbled {+thd=0.25,1e5x +code=8 +sel=0} {two numbers}
    thd_one_number {+thd=0.25 +code=8 +sel=0} {LEVEL_VPP,FREQ_HZ}
    edge_value {+edge=1 +code=8 +sel=0} {takes no value}
    hold_pin_unknown {+hold=trim4 +code=8 +sel=0} {expected one of trim3}
} {
    fails plusarg_$name [list judged_run [file join $scratch ideal] $name $plusargs] $pattern
}

# log judging
check log_figures_good {
    set figures [model::log_figures 0 "edge_hz = 1.0e+06\ngain_100k = 3.99\n" edge good]
    expr {[dict get $figures edge_hz] == 1e6 && [dict get $figures gain_100k] == 3.99}
}
fails log_figure_missing {model::log_figures 0 "edge_hz = 1.0e+06\n" edge missing} {gain_100k is missing}
fails log_figure_garbled {model::log_figures 0 "edge_hz = 1.0e+06\ngain_100k = 3.9.9\n" edge garbled} {gain_100k.*not a number}
fails log_error_line {model::log_figures 0 "ERROR: trim2 is x\nedge_hz = 1\ngain_100k = 4\n" edge error} {trim2 is x}
fails log_exit_status {model::log_figures 1 "edge_hz = 1\ngain_100k = 4\n" edge status} {status 1}

# noise: realistic poles, so the noise bandwidth is finite without them too
set noisy $ideal
foreach name {POLE1_1M POLE2_1M POLE3_1M POLE1_500K POLE2_500K POLE3_500K} {
    dict set noisy $name 200e6
}
dict set noisy STEP 10e-9
build noise_seed1 $noisy
build noise_seed2 [dict replace $noisy SEED 2]
build noise_double [dict replace $noisy NOISE_DENSITY 80e-9]
set powerIntegral [ladder::power_integral [ladder::system $noisy 8 0]]
set expected [expr {40e-9 * sqrt($powerIntegral)}]
set noise1 [measure noise_seed1 noise {+noise +code=8 +sel=0}]
set noise2 [measure noise_seed2 noise {+noise +code=8 +sel=0}]
set spread [expr {20.0 * log10([dict get $noise2 noise_vrms] / [dict get $noise1 noise_vrms])}]
note "noise, 40 nV/rtHz: [dict get $noise1 noise_vrms] V (seed 1), [dict get $noise2 noise_vrms] V (seed 2), analytic $expected V (noise bandwidth [expr {$powerIntegral / 16.0}] Hz against the gain of 4), dr_db [dict get $noise1 dr_db]"
check noise_bandwidth {expr {[relative [dict get $noise1 noise_vrms] $expected] < 0.05}}
check noise_seeds_repeat {expr {abs($spread) < 0.1}}
check noise_dynamic_range {
    near [dict get $noise1 dr_db] [expr {20.0 * log10(0.5 / sqrt(2.0) / [dict get $noise1 noise_vrms])}] 1e-6
}
set short1 [measure noise_seed1 noise_short {+noise=1e-3 +code=8 +sel=0}]
set short2 [measure noise_double noise_short {+noise=1e-3 +code=8 +sel=0}]
check noise_density_doubled {
    near [expr {[dict get $short2 noise_vrms] / [dict get $short1 noise_vrms]}] 2.0 1e-6
}

# gain noise: 40 nV/rtHz of input noise at a 100 mV drop, over a floor 40 times lower
set gainNoisy [dict replace $noisy NOISE_DENSITY 1e-9 GAIN_NOISE 4e-7]
build noise_gain $gainNoisy
set loaded [measure noise_gain noise_gain_drop {+noise +code=8 +sel=0 +drop=0.1}]
set unloaded [measure noise_gain noise_gain_quiet {+noise=1e-3 +code=8 +sel=0}]
note "gain noise 4e-7/rtHz at a 100 mV drop: [dict get $loaded noise_vrms] V, analytic $expected V; no drop [dict get $unloaded noise_vrms] V"
check noise_gain_at_drop {expr {[relative [dict get $loaded noise_vrms] $expected] < 0.05}}
check noise_gain_no_drop {expr {[dict get $unloaded noise_vrms] < 0.05 * $expected}}
set loadedShort [measure noise_gain noise_gain_negative {+noise=1e-3 +code=8 +sel=0 +drop=-0.1}]
set halfShort [measure noise_gain noise_gain_half {+noise=1e-3 +code=8 +sel=0 +drop=0.05}]
check noise_gain_either_polarity {
    expr {[relative [dict get $loadedShort noise_vrms] $expected] < 0.15
        && [relative [dict get $halfShort noise_vrms] [expr {$expected / 2}]] < 0.15}
}
fails plusarg_drop_garbled {judged_run [file join $scratch noise_gain] drop_garbled {+noise +code=8 +sel=0 +drop=0.1x}} \
    {not a drop}
fails plusarg_drop_without_noise {judged_run [file join $scratch noise_gain] drop_edge {+edge +code=8 +sel=0 +drop=0.1}} \
    {goes with \+noise only}
set negativeGain [dict replace $ideal GAIN_NOISE -1e-7]
build negative_gain $negativeGain
check model_gain_noise_negative {
    lassign [model::run_log [file join $scratch negative_gain] fatal {+edge +code=8 +sel=0}] status text
    expr {$status != 0 && [regexp {GAIN_NOISE = -1e-07 must not be negative} $text]}
}

# harmonics
set thd [measure ideal thd_linear {+thd=0.25,1e5 +code=8 +sel=0}]
note "linear units, 250 mVpp at 100 kHz: thd [dict get $thd thd_dbc] dBc"
check thd_linear_units {expr {[dict get $thd thd_dbc] < -100}}

set cubic [dict replace $ideal UNIT_CUBIC 0.1]
build cubic $cubic
build cubic_negative [dict replace $ideal UNIT_CUBIC -0.1]
set high [measure cubic thd_250mv {+thd=0.25,1e4 +code=8 +sel=0}]
set low [measure cubic thd_25mv {+thd=0.025,1e4 +code=8 +sel=0}]
set lowest [measure cubic thd_2500uv {+thd=0.0025,1e4 +code=8 +sel=0}]
set negative [measure cubic_negative thd_250mv {+thd=0.25,1e4 +code=8 +sel=0}]
set linear [measure ideal thd_10k {+thd=0.25,1e4 +code=8 +sel=0}]
lassign [ladder::static_cubic 0.1 0.25] staticHd3 staticGain
lassign [ladder::static_cubic -0.1 0.25] staticHd3Negative staticGainNegative
set linearGain [dict get $linear gain_fundamental]
note "UNIT_CUBIC 0.1, 250 mVpp at 10 kHz: hd3 [dict get $high hd3_dbc] dBc (static $staticHd3), gain [dict get $high gain_fundamental] (static [expr {$staticGain * $linearGain / 4.0}])"
note "UNIT_CUBIC -0.1: hd3 [dict get $negative hd3_dbc] dBc (static $staticHd3Negative), gain [dict get $negative gain_fundamental]; 25 and 2.5 mVpp: hd3 [dict get $low hd3_dbc], [dict get $lowest hd3_dbc] dBc"
check hd3_static {
    expr {[near [dict get $high hd3_dbc] $staticHd3 0.2]
        && [relative [dict get $high gain_fundamental] [expr {$staticGain * $linearGain / 4.0}]] < 2e-4}
}
check hd3_static_negative {
    expr {[near [dict get $negative hd3_dbc] $staticHd3Negative 0.2]
        && [relative [dict get $negative gain_fundamental] [expr {$staticGainNegative * $linearGain / 4.0}]] < 2e-4}
}
# HD3 grows as the square of the level only where the higher orders are small
check hd3_slope {near [expr {[dict get $low hd3_dbc] - [dict get $lowest hd3_dbc]}] 40.0 0.1}

set tracking [dict replace $ideal TRACK_HZ 5e6 UNIT_OVERDRIVE 0.5]
build tracking $tracking
set hd2 [measure tracking thd_100k {+thd=0.25,1e5 +code=8 +sel=0}]
set expectedHd2 [ladder::hd2_dbc $tracking 8 0 0.25 1e5]
note "gate line at 5 MHz, 250 mVpp at 100 kHz: hd2 [dict get $hd2 hd2_dbc] dBc (first order $expectedHd2)"
check hd2_gate_line {near [dict get $hd2 hd2_dbc] $expectedHd2 0.3}

# a bad pin holds the model, with one error each time it goes bad
foreach pin {trim2 iref} {
    check hold_$pin {
        lassign [model::run_log [file join $scratch ideal] hold_$pin [list +hold=$pin +code=8 +sel=0]] status text
        set figures [model::log_figures $status [regsub -all -line {^ERROR: .*$} $text {}] hold $pin]
        expr {[regexp -all -line "^ERROR: .*msense_channel: $pin is " $text] == 2 && [regexp -all -line {^ERROR} $text] == 2
            && [dict get $figures hold_change_v] == 0.0 && [dict get $figures resume_change_v] > 0.1}
    }
}
fails hold_error_fails_run {model::run [file join $scratch ideal] hold_run {+hold=trim2 +code=8 +sel=0}} {trim2 is x}

# supply below 3.0 V
check brownout {
    lassign [model::run_log [file join $scratch ideal] brownout {+brownout +code=8 +sel=0}] status text
    set figures [model::log_figures $status $text brownout brownout]
    expr {[regexp -all -line {^WARNING: .*below 3.0 V} $text] == 2
        && [dict get $figures on_current_a] == 1.6e-3 && [dict get $figures off_current_a] == 0.0
        && [dict get $figures off_output_v] == 0.0 && [dict get $figures resumed_output_v] > 0.01}
}

dict for {run seconds} $runTimes {
    note "run time $run: $seconds s"
}
if {$testsFailed == 0} { file delete -force $scratch }

puts "$testsPassed passed, $testsFailed failed"
exit [expr {$testsFailed > 0}]
