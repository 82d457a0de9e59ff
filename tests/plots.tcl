# Tests for the datasheet plot script

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $projectRoot tests cases plots]
source [file join $projectRoot scripts plots.tcl]

source [file join $projectRoot tests harness.tcl]

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![near $value $want $tolerance]} {
            return 0
        }
    }
    return 1
}

# record readers
check record_columns {
    set columns [plots::read_record [case record_good.dat] {frequency response_1m_db}]
    expr {[dict keys $columns] eq {frequency response_1m_db}
        && [all_near [dict get $columns frequency] {1e5 1e6 2e6} 1e-3]
        && [all_near [dict get $columns response_1m_db] {0 -3.01 -42.5} 1e-9]}
}
check record_named_columns_only {
    expr {[dict keys [plots::read_record [case record_good.dat] {response_1m_db}]] eq {response_1m_db}}
}
fails record_missing_file {
    plots::read_record [case record_absent.dat] {frequency response_1m_db}
} {not found: .*record_absent\.dat}
fails record_missing_column {
    plots::read_record [case record_other_column.dat] {frequency response_1m_db}
} {no column response_1m_db}
fails record_garbled_number {
    plots::read_record [case record_garbled.dat] {frequency response_1m_db}
} {line 3: "-3\.01000x0000e\+00" in column response_1m_db is not a number}
fails record_short_row {
    plots::read_record [case record_short_row.dat] {frequency response_1m_db}
} {line 3: 1 columns, header has 2}
fails record_one_row {
    plots::read_record [case record_one_row.dat] {frequency response_1m_db}
} {fewer than two rows}

# model table reader
check table_columns {
    set columns [plots::read_table [case thd_level.txt] {level_vpp thd_1m_dbc thd_500k_dbc}]
    expr {[all_near [dict get $columns level_vpp] {0.1 0.25 0.5 0.75 1.0} 1e-9]
        && [all_near [dict get $columns thd_1m_dbc] {-78 -74.2 -69.8 -65.1 -60.3} 1e-9]
        && [all_near [dict get $columns thd_500k_dbc] {-80.5 -76.9 -72.4 -68 -63.7} 1e-9]}
}
fails table_missing_file {
    plots::read_table [case thd_absent.txt] {level_vpp thd_1m_dbc thd_500k_dbc}
} {not found: .*thd_absent\.txt}
fails table_missing_column {
    plots::read_table [case thd_level_no_500k.txt] {level_vpp thd_1m_dbc thd_500k_dbc}
} {no column thd_500k_dbc}
fails table_garbled_number {
    plots::read_table [case thd_level_garbled.txt] {level_vpp thd_1m_dbc thd_500k_dbc}
} {line 4: "NaN" in column thd_1m_dbc is not a number}
fails table_short_row {
    plots::read_table [case thd_level_short_row.txt] {level_vpp thd_1m_dbc thd_500k_dbc}
} {line 4: 2 columns, header has 3}

# x axis checks
fails axis_falling {
    plots::check_axis test frequency {1e5 2e5 1.5e5} 1
} {frequency does not rise}
fails axis_repeated {
    plots::check_axis test time {0 1e-9 1e-9} 0
} {time does not rise}
fails axis_zero_on_log {
    plots::check_axis test frequency {0 1e5 2e5} 1
} {log axis}

# generated run folder

# Third-order Butterworth magnitude in dB as a stand-in response
proc response_db {edge f} {
    return [expr {-10.0 * log10(1.0 + pow($f / $edge, 6))}]
}

proc make_run {folder} {
    set freqs {}
    for {set i 0} {$i <= 150} {incr i} {
        lappend freqs [expr {1e4 * pow(10, $i / 50.0)}]
    }
    foreach corner {typical slow_cold fast} scale {1.0 0.9 1.1} {
        foreach range {1m 500k} edge {1e6 5e5} {
            set values [lmap f $freqs {response_db [expr {$edge * $scale}] $f}]
            write_wrdata [file join $folder run ac $corner response_$range.dat] \
                [list frequency response_${range}_db] [list $freqs $values]
        }
    }

    set freqs {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend freqs [expr {10 * pow(10, $i / 20.0)}]
    }
    foreach corner {fast typical typical_sample_1} level {60e-9 80e-9 90e-9} {
        set values [lmap f $freqs {expr {$level * sqrt(1 + 1e4 / $f)}}]
        write_wrdata [file join $folder run noise $corner noise_0.dat] \
            {frequency onoise_spectrum} [list $freqs $values]
    }

    set times {}
    set vdd {}
    set vc {}
    set vcm {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 1e-7}]
        set ramp [expr {min(1.0, max(0.0, ($t - 5e-6) / 1e-6))}]
        lappend times $t
        lappend vdd [expr {3.3 * $ramp}]
        lappend vc [expr {2.4 * $ramp * (1 - exp(-max(0.0, $t - 5e-6) / 1e-6))}]
        lappend vcm [expr {1.2 * $ramp}]
    }
    write_wrdata [file join $folder run channel typical powerup.dat] \
        {time powerup_vdd powerup_vc powerup_vcm} [list $times $vdd $vc $vcm]

    file mkdir [file join $folder model]
    file copy [case thd_level.txt] [file join $folder model thd_level.txt]
}

proc png_signature {path} {
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

proc pngs {folder} {
    return [lsort [glob -nocomplain -tails -directory $folder *.png]]
}

set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp msense_plots_test_[pid]]
file delete -force $scratch
make_run $scratch
set run [file join $scratch run]
set model [file join $scratch model]

# whole draws
check draw_four_pngs {
    set out [file join $scratch out]
    plots::draw $run $model $out
    set ok [expr {[pngs $out] eq {noise.png powerup.png response.png thd_level.png}}]
    foreach name {response thd_level noise powerup} {
        set path [file join $out $name.png]
        set ok [expr {$ok && [png_signature $path] && [file size $path] < 100000}]
    }
    expr {$ok && [glob -nocomplain -directory $out .*.part] eq ""}
}
check noise_corners_typical_first_samples_left_out {
    expr {[dict keys [dict get [plots::load $run $model] noise]] eq {typical fast}}
}
# A failed gnuplot run keeps its command file, which these two remove
proc gnuplot_fails {commands png pattern} {
    if {![catch {plots::run_gnuplot "[plots::preamble $png]\n$commands" $png} message]} {
        return 0
    }
    if {[regexp {kept as (\S+)\)} $message -> kept]} {
        file delete $kept
    }
    return [regexp -- $pattern $message]
}
check draw_gnuplot_error {
    gnuplot_fails {plot $absent using 1:2} [file join $scratch bad.png] {gnuplot failed on bad\.png.*no datablock}
}
check draw_gnuplot_warning {
    gnuplot_fails "\$blank << EOD\nEOD\nplot x, \$blank using 1:2" [file join $scratch warn.png] \
        {gnuplot failed on warn\.png.*warning: Skipping data file}
}

file rename [file join $run ac fast] [file join $run ac fast_aside]
fails draw_missing_corner {
    plots::draw $run $model [file join $scratch out_missing]
} {run folder not found: .*ac/fast$}
check draw_missing_corner_draws_nothing {
    expr {![file exists [file join $scratch out_missing]]}
}
file rename [file join $run ac fast_aside] [file join $run ac fast]

set channel [open [file join $run noise fast noise_0.dat] a]
puts $channel " 2.0000000000e+06  bad"
close $channel
fails draw_garbled_noise {
    plots::draw $run $model [file join $scratch out]
} {noise/fast/noise_0\.dat line [0-9]+: "bad" in column onoise_spectrum is not a number}
check draw_garbled_noise_keeps_old_pngs {
    set out [file join $scratch out]
    expr {[pngs $out] eq {noise.png powerup.png response.png thd_level.png}
        && [glob -nocomplain -directory $out .*.part] eq ""}
}

fails draw_missing_model {
    plots::draw $run [file join $scratch no_model] [file join $scratch out]
} {model folder not found}

check command_line_exit_status {
    set failed [catch {exec tclsh [file join $projectRoot scripts plots.tcl] $run $model [file join $scratch out_cli] 2>@1} output]
    expr {$failed && [string match "plots: *not a number*" $output] && ![file exists [file join $scratch out_cli]]}
}

if {$testsFailed == 0} {
    file delete -force $scratch
} else {
    puts "scratch folder kept: $scratch"
}

puts "$testsPassed passed, $testsFailed failed"
exit [expr {$testsFailed > 0}]
