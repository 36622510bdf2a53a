#!/usr/bin/env tclsh
# the plots are drawn from the wrdata files that the ac, noise and wake benches leave in their run folders

set plot_width 640
set plot_height 400
set margin {left 78 right 20 top 34 bottom 52}
set colours {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b}
set font {font-family="DejaVu Sans"}

# reading wrdata files

proc read_columns {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set rows {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field] || [catch {expr {double($field)}} value]} {
                error "$path:$number: not a number: $field"
            }
            lappend row $value
        }
        if {$width == 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "$path:$number: [llength $row] columns, not $width"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows of data"
    }
    return $rows
}

# wrdata writes a scale column before every vector; returns the scale, then one list per vector
proc read_vectors {path count} {
    set rows [read_columns $path]
    if {[llength [lindex $rows 0]] != 2 * $count} {
        error "$path: [llength [lindex $rows 0]] columns, not $count vectors with their scale"
    }
    set scale {}
    set vectors [lrepeat $count {}]
    foreach row $rows {
        lappend scale [lindex $row 0]
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $row [expr {2 * $i}]] != [lindex $row 0]} {
                error "$path: the scale columns differ"
            }
            lset vectors $i end+1 [lindex $row [expr {2 * $i + 1}]]
        }
    }
    foreach previous [lrange $scale 0 end-1] next [lrange $scale 1 end] {
        if {$next < $previous} {
            error "$path: the scale falls from $previous to $next"
        }
    }
    return [list $scale {*}$vectors]
}

# measurements on the curves

# -3 dB point of a magnitude curve, relative to its value at the reference frequency
proc minus_3db {frequencies magnitudes reference} {
    set level ""
    foreach f $frequencies m $magnitudes {
        if {$f >= $reference} {
            set level [expr {$m / sqrt(2.0)}]
            break
        }
    }
    if {$level eq ""} {
        error "no point at or above $reference Hz"
    }
    set previous_f ""
    foreach f $frequencies m $magnitudes {
        if {$f < $reference} {
            continue
        }
        if {$previous_f ne "" && $previous_m >= $level && $m < $level} {
            set share [expr {log($previous_m / $level) / log($previous_m / $m)}]
            return [expr {$previous_f * pow($f / $previous_f, $share)}]
        }
        set previous_f $f
        set previous_m $m
    }
    error "the curve never falls 3 dB below its value at $reference Hz"
}

# rms of a spectral density (per root hertz) over its frequency points, by trapezoids on the power
proc integrated_rms {frequencies densities} {
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        set sum [expr {$sum + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($sum)}]
}

# time average over the last span of a record, trapezoids between unequal steps
proc final_value {times values span} {
    set start [expr {[lindex $times end] - $span}]
    set sum 0.0
    set length 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 >= $start - 1e-9 * $span} {
            set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            set length [expr {$length + $t1 - $t0}]
        }
    }
    if {$length <= 0} {
        error "no record to average over the last $span s"
    }
    return [expr {$sum / $length}]
}

proc rising_edge {times values level} {
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "the signal never rises through $level"
}

# axes

proc axis_map {value low high from to logarithmic} {
    if {$logarithmic} {
        if {$value <= 0 || $low <= 0} {
            error "a logarithmic axis needs positive values, not $value"
        }
        set share [expr {log($value / $low) / log($high / $low)}]
    } else {
        set share [expr {($value - $low) / double($high - $low)}]
    }
    return [expr {$from + $share * ($to - $from)}]
}

# labelled ticks of a logarithmic axis: decades, with 2 and 5 added where the axis spans two decades or less
proc log_ticks {low high} {
    set ticks {}
    set factors [expr {$high / $low <= 100.0 * 1.001 ? {1 2 5} : {1}}]
    for {set exponent [expr {int(floor(log10($low)))}]} {$exponent <= int(ceil(log10($high)))} {incr exponent} {
        foreach factor $factors {
            set tick [expr {$factor * pow(10, $exponent)}]
            if {$tick >= $low * 0.999 && $tick <= $high * 1.001} {
                lappend ticks $tick
            }
        }
    }
    return $ticks
}

# ticks on steps of 1, 2 or 5 times a power of ten, about count of them
proc linear_ticks {low high {count 6}} {
    set raw [expr {($high - $low) / double($count)}]
    set power [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set ticks {}
    for {set i [expr {int(ceil($low / $step - 1e-9))}]} {$i <= int(floor($high / $step + 1e-9))} {incr i} {
        lappend ticks [expr {double([format %.12g [expr {$i * $step}]])}]
    }
    return $ticks
}

proc minor_ticks {low high} {
    set ticks {}
    for {set exponent [expr {int(floor(log10($low)))}]} {$exponent <= int(ceil(log10($high)))} {incr exponent} {
        for {set factor 2} {$factor <= 9} {incr factor} {
            set tick [expr {$factor * pow(10, $exponent)}]
            if {$tick > $low && $tick < $high} {
                lappend ticks $tick
            }
        }
    }
    return $ticks
}

proc nice_range {values logarithmic} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$logarithmic} {
        return [list [expr {pow(10, floor(log10($low)))}] [expr {pow(10, ceil(log10($high)))}]]
    }
    if {$high == $low} {
        set high [expr {$low + 1.0}]
    }
    set ticks [linear_ticks $low $high]
    set step [expr {[lindex $ticks 1] - [lindex $ticks 0]}]
    return [list [expr {floor($low / $step) * $step}] [expr {ceil($high / $step) * $step}]]
}

proc tick_label {value} {
    foreach {scale suffix} {1e9 G 1e6 M 1e3 k} {
        if {abs($value) >= $scale} {
            return "[format %g [expr {$value / $scale}]]$suffix"
        }
    }
    return [format %g $value]
}

# svg

proc svg_text {x y text {anchor middle} {size 12}} {
    global font
    set text [string map {& &amp; < &lt; > &gt;} $text]
    return [format {<text x="%.1f" y="%.1f" %s font-size="%d" text-anchor="%s">%s</text>} $x $y $font $size $anchor $text]
}

# magick's own renderer draws no stroke unless stroke-opacity is given, so every line sets it
proc svg_line {x1 y1 x2 y2 colour {width 1} {dash ""}} {
    set style [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
    return [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s" stroke-width="%s" stroke-opacity="1"%s/>} \
        $x1 $y1 $x2 $y2 $colour $width $style]
}

# plot holds title, x and y (each: label low high log), traces (each: label colour xs ys),
# and may hold marks (x colour) and levels (y colour)
proc svg_plot {plot} {
    global plot_width plot_height margin colours
    set left [dict get $margin left]
    set right [expr {$plot_width - [dict get $margin right]}]
    set top [dict get $margin top]
    set bottom [expr {$plot_height - [dict get $margin bottom]}]
    lassign [dict get $plot x] x_label x_low x_high x_log
    lassign [dict get $plot y] y_label y_low y_high y_log

    set lines {}
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
        $plot_width $plot_height $plot_width $plot_height]
    lappend lines [format {<rect x="0" y="0" width="%d" height="%d" fill="white"/>} $plot_width $plot_height]

    # grid and ticks
    set x_ticks [expr {$x_log ? [log_ticks $x_low $x_high] : [linear_ticks $x_low $x_high]}]
    set y_ticks [expr {$y_log ? [log_ticks $y_low $y_high] : [linear_ticks $y_low $y_high]}]
    if {$x_log} {
        foreach tick [minor_ticks $x_low $x_high] {
            set x [axis_map $tick $x_low $x_high $left $right 1]
            lappend lines [svg_line $x [expr {$bottom - 4}] $x $bottom black]
        }
    }
    if {$y_log} {
        foreach tick [minor_ticks $y_low $y_high] {
            set y [axis_map $tick $y_low $y_high $bottom $top 1]
            lappend lines [svg_line $left $y [expr {$left + 4}] $y black]
        }
    }
    foreach tick $x_ticks {
        set x [axis_map $tick $x_low $x_high $left $right $x_log]
        lappend lines [svg_line $x $top $x $bottom #d8d8d8 0.8]
        lappend lines [svg_text $x [expr {$bottom + 16}] [tick_label $tick]]
    }
    foreach tick $y_ticks {
        set y [axis_map $tick $y_low $y_high $bottom $top $y_log]
        lappend lines [svg_line $left $y $right $y #d8d8d8 0.8]
        lappend lines [svg_text [expr {$left - 6}] [expr {$y + 4}] [tick_label $tick] end]
    }
    lappend lines [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="black" stroke-width="1" stroke-opacity="1"/>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]]

    # labels; the y label sits above the axis because magick turns rotated text the wrong way
    lappend lines [svg_text [expr {($left + $right) / 2.0}] [expr {$plot_height - 12}] $x_label]
    lappend lines [svg_text 8 [expr {$top - 12}] $y_label start]
    lappend lines [svg_text $right [expr {$top - 12}] [dict get $plot title] end]

    # traces, clipped to the frame
    lappend lines [format {<clipPath id="frame"><rect x="%.1f" y="%.1f" width="%.1f" height="%.1f"/></clipPath>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]]
    lappend lines {<g clip-path="url(#frame)">}
    foreach trace [dict get $plot traces] {
        lassign $trace label colour xs ys
        set points {}
        foreach x $xs y $ys {
            lappend points [format %.1f,%.1f [axis_map $x $x_low $x_high $left $right $x_log] \
                [axis_map $y $y_low $y_high $bottom $top $y_log]]
        }
        lappend lines [format {<polyline points="%s" fill="none" stroke="%s" stroke-width="1.5" stroke-opacity="1"/>} \
            [join $points] $colour]
    }
    foreach mark [expr {[dict exists $plot marks] ? [dict get $plot marks] : {}}] {
        lassign $mark x colour
        set x [axis_map $x $x_low $x_high $left $right $x_log]
        lappend lines [svg_line $x $top $x $bottom $colour 1 4,3]
    }
    foreach level [expr {[dict exists $plot levels] ? [dict get $plot levels] : {}}] {
        lassign $level y colour
        set y [axis_map $y $y_low $y_high $bottom $top $y_log]
        lappend lines [svg_line $left $y $right $y $colour 1 4,3]
    }
    lappend lines </g>

    # legend
    # legend, about 6.5 px a character at 11 px
    set longest [tcl::mathfunc::max {*}[lmap trace [dict get $plot traces] {string length [lindex $trace 0]}]]
    set x [expr {$right - 44 - 6.5 * $longest}]
    set y [expr {$top + 18}]
    foreach trace [dict get $plot traces] {
        lassign $trace label colour
        lappend lines [svg_line $x [expr {$y - 4}] [expr {$x + 24}] [expr {$y - 4}] $colour 2]
        lappend lines [svg_text [expr {$x + 30}] $y $label start 11]
        incr y 16
    }
    lappend lines </svg>
    return [join $lines \n]\n
}

proc write_png {svg path} {
    set scratch $path.svg
    set file [open $scratch w]
    puts -nonewline $file $svg
    close $file
    try {
        exec magick $scratch $path
    } finally {
        file delete $scratch
    }
    if {![file isfile $path]} {
        error "magick wrote no $path"
    }
}

# run folders

# spec/BENCH/RUN folders with the file; a run folder is named after its corner and conditions (ff_temp_70)
proc run_files {folder bench name} {
    set found [lsort [glob -nocomplain -directory [file join $folder spec $bench] -type d *]]
    if {![llength $found]} {
        error "[file join $folder spec $bench]: no run folders"
    }
    set files {}
    foreach run $found {
        set path [file join $run $name]
        if {![file isfile $path]} {
            error "$path: no such file; the bench must write it with wrdata"
        }
        lappend files [run_label [file tail $run]] $path
    }
    return $files
}

proc run_label {name} {
    if {![regexp {^[a-z]+(_[a-z]+_[-0-9.]+)*$} $name]} {
        return $name
    }
    set parts [split $name _]
    set label [lindex $parts 0]
    foreach {key value} [lrange $parts 1 end] {
        switch -- $key {
            temp {append label ", [format %g $value] C"}
            vdd {append label ", [format %g $value] V"}
            default {append label ", $key $value"}
        }
    }
    return $label
}

# the plots

proc plot_zt {folder path} {
    global colours
    set traces {}
    set index 0
    foreach {label file} [run_files $folder ac ac_zt.dat] {
        lassign [read_vectors $file 1] frequencies magnitudes
        set bandwidth [minus_3db $frequencies $magnitudes 10e3]
        set megaohms [lmap m $magnitudes {expr {$m / 1e6}}]
        lappend traces [list "$label, -3 dB at [format %.0f [expr {$bandwidth / 1e3}]] kHz" \
            [lindex $colours $index] $frequencies $megaohms]
        lappend all_f {*}$frequencies
        lappend all_z {*}$megaohms
        incr index
    }
    set plot [dict create title "transimpedance, 1 pF source" traces $traces]
    dict set plot x [list "frequency (Hz)" [tcl::mathfunc::min {*}$all_f] [tcl::mathfunc::max {*}$all_f] 1]
    dict set plot y [list "|Zt| (MOhm)" 1.0 [lindex [nice_range $all_z 1] 1] 1]
    write_png [svg_plot $plot] $path
}

proc plot_noise {folder path} {
    global colours
    set traces {}
    set index 0
    foreach {label file} [run_files $folder noise noise_in.dat] {
        lassign [read_vectors $file 1] frequencies densities
        set rms [integrated_rms $frequencies $densities]
        set femtoamps [lmap d $densities {expr {$d * 1e15}}]
        lappend traces [list "$label, [format %.2f [expr {$rms * 1e12}]] pA rms" \
            [lindex $colours $index] $frequencies $femtoamps]
        lappend all_f {*}$frequencies
        lappend all_n {*}$femtoamps
        incr index
    }
    set plot [dict create title "input-referred noise, zero leakage" traces $traces]
    dict set plot x [list "frequency (Hz)" [tcl::mathfunc::min {*}$all_f] [tcl::mathfunc::max {*}$all_f] 1]
    dict set plot y [list "current noise density (fA/rtHz)" {*}[nice_range $all_n 1] 1]
    write_png [svg_plot $plot] $path
}

# out against its own final value, which the wake row must reach within 20 mV
proc plot_wake {folder path} {
    global colours
    set window 1.5e-3
    set traces {}
    set marks {}
    set index 0
    foreach {label file} [run_files $folder wake wake_out.dat] {
        lassign [read_vectors $file 2] times out ready
        if {[lindex $times end] < $window} {
            error "$file: the record ends before [expr {$window * 1e3}] ms"
        }
        set high [tcl::mathfunc::max {*}$ready]
        set ready_ms [expr {1e3 * [rising_edge $times $ready [expr {$high / 2.0}]]}]
        set final [final_value $times $out 0.1e-3]
        set colour [lindex $colours $index]
        lappend traces [list "$label, final [format %.3f $final] V, ready at [format %.0f [expr {$ready_ms * 1e3}]] us" \
            $colour [lmap t $times {expr {$t * 1e3}}] [lmap v $out {expr {($v - $final) * 1e3}}]]
        lappend marks [list $ready_ms $colour]
        incr index
    }
    set plot [dict create title "wake-up from power-down, 1 nA input" traces $traces marks $marks \
        levels {{-20 #808080} {20 #808080}}]
    dict set plot x [list "time (ms)" 0.0 [expr {$window * 1e3}] 0]
    dict set plot y [list "out - final value (mV)" -60.0 60.0 0]
    write_png [svg_plot $plot] $path
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/plot.tcl FOLDER OUTDIR ?zt? ?noise? ?wake?"
        exit 2
    }
    lassign $argv folder outdir
    set plots [expr {[llength $argv] > 2 ? [lrange $argv 2 end] : {zt noise wake}}]
    file mkdir $outdir
    foreach plot $plots {
        if {$plot ni {zt noise wake}} {
            puts stderr "plot.tcl: no plot named $plot"
            exit 2
        }
        if {[catch {plot_$plot $folder [file join $outdir datasheet_$plot.png]} message]} {
            puts stderr "plot.tcl: $plot: $message"
            exit 1
        }
        puts "wrote [file join $outdir datasheet_$plot.png]"
    }
}
