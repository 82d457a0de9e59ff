# Datasheet plots from a sign-off run's records and the model's THD table, drawn by gnuplot

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable responseCorners {typical slow_cold fast}
    variable ranges {1m 500k}
    variable rangeTitles {1m "1 MHz" 500k "500 kHz"}
    variable colors {#0060ad #dd181f #00a040 #9400d3 #e69f00 #000000 #56b4e9 #808080}
}

proc plots::require_columns {path columns names} {
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$path: no column $name (columns: [dict keys $columns])"
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path: fewer than two rows, too few for a curve"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name [dict get $columns $name]
    }
    return $result
}

# wrdata record with wr_singlescale and wr_vecnames, the named columns only
proc plots::read_record {path names} {
    return [require_columns $path [measure::read_wrdata $path] $names]
}

# Whitespace table with one header line. Lines starting with # are skipped, so a
# hand-written table can say where it comes from.
proc plots::read_table {path names} {
    if {![file exists $path]} {
        error "table not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set columns [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            foreach name $header {
                dict set columns $name {}
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] columns, header has [llength $header]"
        }
        foreach name $header field $fields {
            if {![measure::is_number $field]} {
                error "$path line $number: \"$field\" in column $name is not a number"
            }
            dict lappend columns $name $field
        }
    }
    if {$header eq ""} {
        error "table is empty: $path"
    }
    return [require_columns $path $columns $names]
}

# x column of a curve: rising, and above zero on a log axis
proc plots::check_axis {path name values {logarithmic 0}} {
    set previous {}
    foreach value $values {
        if {$logarithmic && $value <= 0} {
            error "$path: $name has $value, which a log axis cannot show"
        }
        if {$previous ne "" && $value <= $previous} {
            error "$path: $name does not rise ($previous, then $value)"
        }
        set previous $value
    }
}

proc plots::corner_folder {rundir bench corner} {
    set folder [file join $rundir $bench $corner]
    if {![file isdirectory $folder]} {
        error "run folder not found: $folder"
    }
    return $folder
}

# Every record the four plots need, read and checked before anything is drawn
proc plots::load {rundir modeldir} {
    variable responseCorners
    variable ranges
    if {![file isdirectory $rundir]} {
        error "run folder not found: $rundir"
    }
    if {![file isdirectory $modeldir]} {
        error "model folder not found: $modeldir"
    }
    set data [dict create]

    foreach corner $responseCorners {
        set folder [corner_folder $rundir ac $corner]
        foreach range $ranges {
            set path [file join $folder response_$range.dat]
            set columns [read_record $path [list frequency response_${range}_db]]
            check_axis $path frequency [dict get $columns frequency] 1
            dict set data response $corner $range $columns
        }
    }

    set path [file join $modeldir thd_level.txt]
    set columns [read_table $path {level_vpp thd_1m_dbc thd_500k_dbc}]
    check_axis $path level_vpp [dict get $columns level_vpp]
    dict set data thd $columns

    set noiseFolder [file join $rundir noise]
    if {![file isdirectory $noiseFolder]} {
        error "run folder not found: $noiseFolder"
    }
    # mismatch samples sit beside the corners as CORNER_sample_N and are left out
    set corners {}
    foreach folder [lsort [glob -nocomplain -tails -type d -directory $noiseFolder *]] {
        if {![regexp {_sample_[0-9]+$} $folder]} {
            lappend corners $folder
        }
    }
    if {[llength $corners] == 0} {
        error "no corner folders in $noiseFolder"
    }
    set index [lsearch -exact $corners typical]
    if {$index > 0} {
        set corners [linsert [lreplace $corners $index $index] 0 typical]
    }
    foreach corner $corners {
        # the noise bench's record with no DC drop
        set path [file join $noiseFolder $corner noise_0.dat]
        set columns [read_record $path {frequency onoise_spectrum}]
        check_axis $path frequency [dict get $columns frequency] 1
        foreach value [dict get $columns onoise_spectrum] {
            if {$value <= 0} {
                error "$path: onoise_spectrum has $value, which a log axis cannot show"
            }
        }
        dict set data noise $corner $columns
    }

    set path [file join [corner_folder $rundir channel typical] powerup.dat]
    set columns [read_record $path {time powerup_vdd powerup_vc powerup_vcm}]
    check_axis $path time [dict get $columns time]
    dict set data powerup $columns

    return $data
}

# gnuplot inline data block from a column dict
proc plots::datablock {name columns} {
    set lines [list "\$$name << EOD"]
    set names [dict keys $columns]
    set count [llength [dict get $columns [lindex $names 0]]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $names {
            lappend row [lindex [dict get $columns $column] $i]
        }
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::preamble {png} {
    return [string map [list @PNG@ $png] {set encoding utf8
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 640,420 font "sans,10"
} else {
    set terminal png size 640,420 font "sans,10"
}
set output "@PNG@"
set grid xtics ytics mxtics lc rgb "#d0d0d0"
set key box opaque width 1}]
}

proc plots::response_script {data png} {
    variable responseCorners
    variable ranges
    variable rangeTitles
    variable colors
    set lines [list [preamble $png]]
    set curves {}
    set color 0
    foreach corner $responseCorners {
        foreach range $ranges {
            set block response_${corner}_$range
            lappend lines [datablock $block [dict get $data response $corner $range]]
            set dash [expr {$range eq "1m" ? 1 : 2}]
            lappend curves "\$$block using 1:2 with lines lw 1.5 dt $dash lc rgb \"[lindex $colors $color]\" title \"[dict get $rangeTitles $range], $corner\" noenhanced"
        }
        incr color
    }
    lappend curves {-3 with lines lw 1 dt 3 lc rgb "#606060" title "-3 dB"}
    lappend lines \
        {set title "Response relative to the 100 kHz gain, trim code 8"} \
        {set logscale x} \
        {set format x "%.0s%c"} \
        {set xrange [1e5:1e7]} \
        {set mxtics 10} \
        {set yrange [-60:3]} \
        {set ytics 10} \
        {set xlabel "Frequency (Hz)"} \
        {set ylabel "Response (dB)"} \
        {set key bottom left font ",9"} \
        {set samples 2} \
        "plot [join $curves {, }]"
    return [join $lines \n]
}

proc plots::thd_script {data png} {
    variable colors
    set lines [list [preamble $png]]
    lappend lines [datablock thd [dict get $data thd]]
    lappend lines \
        {set title "THD against input level, from the model"} \
        {set xlabel "Input level (Vpp)"} \
        {set ylabel "THD (dBc)"} \
        {set key top left} \
        "plot \$thd using 1:2 with linespoints lw 1.5 pt 7 ps 0.8 lc rgb \"[lindex $colors 0]\" title \"1 MHz range\", \\
     \$thd using 1:3 with linespoints lw 1.5 pt 5 ps 0.8 lc rgb \"[lindex $colors 1]\" title \"500 kHz range\""
    return [join $lines \n]
}

proc plots::noise_script {data png} {
    variable colors
    set lines [list [preamble $png]]
    set curves {}
    set color 0
    dict for {corner columns} [dict get $data noise] {
        lappend lines [datablock noise_$color $columns]
        lappend curves "\$noise_$color using 1:(\$2*1e9) with lines lw 1.5 lc rgb \"[lindex $colors [expr {$color % [llength $colors]}]]\" title \"$corner\" noenhanced"
        incr color
    }
    lappend lines \
        {set title "Differential output noise, no DC drop, 1 MHz range, trim code 8"} \
        {set logscale xy} \
        {set format x "%.0s%c"} \
        {set xlabel "Frequency (Hz)"} \
        "set ylabel \"Noise density (nV/\u221aHz)\"" \
        {set key top right} \
        "plot [join $curves {, }]"
    return [join $lines \n]
}

proc plots::powerup_script {data png} {
    variable colors
    set lines [list [preamble $png]]
    lappend lines [datablock powerup [dict get $data powerup]]
    lappend lines \
        {set title "Power-up at the typical corner"} \
        "set xlabel \"Time (\u00b5s)\"" \
        {set ylabel "Voltage (V)"} \
        {set yrange [-0.2:3.6]} \
        {set key center right} \
        "plot \$powerup using (\$1*1e6):2 with lines lw 1.5 lc rgb \"[lindex $colors 0]\" title \"vdd\", \\
     \$powerup using (\$1*1e6):3 with lines lw 1.5 lc rgb \"[lindex $colors 1]\" title \"vc\", \\
     \$powerup using (\$1*1e6):4 with lines lw 1.5 lc rgb \"[lindex $colors 2]\" title \"vcm\""
    return [join $lines \n]
}

proc plots::is_png {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        return 0
    }
    set channel [open $path rb]
    set head [read $channel 8]
    close $channel
    return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

# One gnuplot run. Its own warnings count as failures, because a skipped curve is
# only a warning to gnuplot.
proc plots::run_gnuplot {commands png} {
    set file [file tempfile commandFile plots.gp]
    fconfigure $file -encoding utf-8
    puts $file $commands
    close $file

    # The command file is UTF-8 (the axis labels hold µ and √), and under the C locale gnuplot
    # warns that it cannot convert them, so it runs under C.UTF-8.
    set failed [catch {exec env LC_ALL=C.UTF-8 gnuplot $commandFile 2>@1} output]
    if {!$failed && [regexp -nocase -line {^(.*line [0-9]+: )?warning:.*$} $output warning]} {
        set failed 1
        set output $warning
    }
    if {!$failed && ![is_png $png]} {
        set failed 1
        set output "no PNG written"
    }
    if {$failed} {
        error "gnuplot failed on [file tail $png] (command file kept as $commandFile): $output"
    }
    file delete $commandFile
}

# All four PNGs are drawn under temporary names first, so a failure leaves OUTDIR as it was
proc plots::draw {rundir modeldir outdir} {
    set data [load $rundir $modeldir]
    file mkdir $outdir
    set drawn {}
    try {
        foreach name {response thd_level noise powerup} script {response_script thd_script noise_script powerup_script} {
            set final [file join $outdir $name.png]
            set partial [file join $outdir .$name.png.part]
            lappend drawn $partial $final
            run_gnuplot [$script $data $partial] $partial
        }
    } on error {message options} {
        foreach {partial final} $drawn {
            file delete $partial
        }
        return -options $options $message
    }
    set written {}
    foreach {partial final} $drawn {
        file rename -force $partial $final
        lappend written $final
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh scripts/plots.tcl RUNDIR MODELDIR OUTDIR"
        exit 2
    }
    lassign $argv rundir modeldir outdir
    if {[catch {plots::draw $rundir $modeldir $outdir} result]} {
        puts stderr "plots: $result"
        exit 1
    }
    foreach path $result {
        puts "$path ([file size $path] bytes)"
    }
}
