package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/plot
file mkdir $root/build/tests
configure -tmpdir $root/build/tests
source $root/scripts/plot.tcl

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# one pole at 300 kHz on 100 MOhm, 40 points a decade from 1 kHz to 10 MHz
proc one_pole {pole} {
    set frequencies {}
    set magnitudes {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e3 * pow(10, $i / 40.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {1e8 / sqrt(1 + ($f / $pole) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# measurements

test plot-1.1 {the -3 dB point of a one-pole curve is its pole} -body {
    lassign [one_pole 300e3] frequencies magnitudes
    near [minus_3db $frequencies $magnitudes 10e3] 300e3 2e-3
} -result 1

test plot-1.2 {the -3 dB point is taken from the level at the reference, not from the first point} -body {
    lassign [one_pole 300e3] frequencies magnitudes
    # a peak of twice the level below the reference must not move the point
    lset magnitudes 0 2e8
    near [minus_3db $frequencies $magnitudes 10e3] 300e3 2e-3
} -result 1

test plot-1.3 {a rising curve has no -3 dB point} -body {
    lassign [one_pole 300e3] frequencies magnitudes
    minus_3db $frequencies [lreverse $magnitudes] 10e3
} -returnCodes error -match glob -result {*never falls 3 dB*}

test plot-1.4 {a white density integrates to its level times the root of the band} -body {
    set frequencies {}
    for {set i 0} {$i <= 30} {incr i} {
        lappend frequencies [expr {100 * pow(10, $i / 10.0)}]
    }
    set densities [lrepeat 31 20e-15]
    near [integrated_rms $frequencies $densities] [expr {20e-15 * sqrt(99900.0)}] 1e-9
} -result 1

test plot-1.5 {a density rising as root f integrates to its level at the top over root 2} -body {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 1000} {incr i} {
        set f [expr {$i * 100.0}]
        lappend frequencies $f
        lappend densities [expr {1e-15 * sqrt($f / 1e5)}]
    }
    near [integrated_rms $frequencies $densities] [expr {1e-15 * sqrt(1e5 / 2)}] 1e-6
} -result 1

test plot-1.6 {the rising edge is found after an earlier falling one} -body {
    rising_edge {0 1 2 3 4 5} {1.8 1.8 0 0 1.8 1.8} 0.9
} -result 3.5

test plot-1.7 {a signal that only falls has no rising edge} -body {
    rising_edge {0 1 2 3} {1.8 1.8 0 0} 0.9
} -returnCodes error -match glob -result {*never rises*}

test plot-1.8 {the final value is the time average of the last span, over unequal steps} -body {
    # 1 V until 0.9 ms, then a ramp to 2 V at 1 ms in steps of 10 and 90 us
    list [near [final_value {0 0.5e-3 0.9e-3 0.91e-3 1.0e-3} {1 1 1 1.1 2} 0.1e-3] 1.5 1e-9] \
        [near [final_value {0 0.5e-3 0.9e-3 0.91e-3 1.0e-3} {1 1 1 1.1 2} 0.5e-3] 1.1 1e-9]
} -result {1 1}

test plot-1.9 {no span, no final value} -body {
    final_value {0 1e-3} {1 1} 0
} -returnCodes error -match glob -result {no record*}

# axes

test plot-2.1 {a logarithmic axis puts each decade an equal distance apart} -body {
    list [axis_map 1e3 1e3 1e5 100 500 1] [axis_map 1e4 1e3 1e5 100 500 1] [axis_map 1e5 1e3 1e5 100 500 1]
} -result {100.0 300.0 500.0}

test plot-2.2 {a y axis runs from the bottom of the frame upwards} -body {
    list [axis_map 0.0 0.0 2.0 366 34 0] [axis_map 0.5 0.0 2.0 366 34 0] [axis_map 2.0 0.0 2.0 366 34 0]
} -result {366.0 283.0 34.0}

test plot-2.3 {a logarithmic axis refuses zero} -body {
    axis_map 0 1 10 0 100 1
} -returnCodes error -match glob -result {*positive*}

test plot-2.4 {ticks} -body {
    list [log_ticks 1e3 2e7] [log_ticks 10 100] [linear_ticks 0.0 6.0] [linear_ticks -0.27 0.42] [linear_ticks 0.0 0.3 3]
} -result {{1000.0 10000.0 100000.0 1000000.0 10000000.0} {10.0 20.0 50.0 100.0} {0.0 1.0 2.0 3.0 4.0 5.0 6.0} {-0.2 0.0 0.2 0.4} {0.0 0.1 0.2 0.3}}

test plot-2.5 {tick labels} -body {
    lmap value {0.001 1 100 1000 25000 1e6 2e7} {tick_label $value}
} -result {0.001 1 100 1k 25k 1M 20M}

test plot-2.6 {run folders name their corner and conditions} -body {
    lmap name {tt ff_temp_70 ss_temp_0.5 tt_passives_high} {run_label $name}
} -result {tt {ff, 70 C} {ss, 0.5 C} tt_passives_high}

# wrdata files

test plot-3.1 {two vectors share their scale} -body {
    lassign [read_vectors $cases/run/spec/wake/tt/wake_out.dat 2] times out ready
    list [llength $times] [lindex $out 0] [lindex $ready end] [rising_edge $times $ready 0.9]
} -result {21 0.2 1.8 0.0005}

test plot-3.2 {a missing file fails} -body {
    read_vectors $cases/none.dat 1
} -returnCodes error -match glob -result {*no such file*}

test plot-3.3 {a garbled number fails} -body {
    read_vectors $cases/garbled.dat 1
} -returnCodes error -match glob -result {*garbled.dat:2: not a number: 1.0e+0x}

test plot-3.4 {a short row fails} -body {
    read_vectors $cases/uneven.dat 1
} -returnCodes error -match glob -result {*uneven.dat:2: 1 columns, not 2}

test plot-3.5 {scales that differ between vectors fail} -body {
    read_vectors $cases/scales.dat 2
} -returnCodes error -match glob -result {*scale columns differ}

test plot-3.6 {a scale that runs backwards fails} -body {
    read_vectors $cases/falling_scale.dat 1
} -returnCodes error -match glob -result {*scale falls*}

test plot-3.7 {a file with more vectors than expected fails} -body {
    read_vectors $cases/run/spec/wake/tt/wake_out.dat 1
} -returnCodes error -match glob -result {*4 columns, not 1 vectors*}

# whole plots

test plot-4.1 {the three plots are drawn at 640 x 400 from a run folder} -body {
    set out [makeDirectory plots]
    set sizes {}
    foreach plot {zt noise wake} {
        plot_$plot $cases/run $out/datasheet_$plot.png
        lappend sizes [exec magick identify -format %wx%h $out/datasheet_$plot.png]
    }
    list $sizes [glob -nocomplain -directory $out *.svg]
} -result {{640x400 640x400 640x400} {}}

test plot-4.2 {each corner's -3 dB point at 10 points a decade} -body {
    set svg {}
    foreach {label file} [run_files $cases/run ac ac_zt.dat] {
        lassign [read_vectors $file 1] frequencies magnitudes
        lappend svg $label [near [minus_3db $frequencies $magnitudes 10e3] [dict get {ss 150e3 tt 300e3} $label] 5e-3]
    }
    set svg
} -result {ss 1 tt 1}

test plot-4.3 {a run folder without the bench's data fails} -body {
    set folder [makeDirectory empty_run]
    file mkdir $folder/spec/ac/tt
    plot_zt $folder [file join [temporaryDirectory] zt.png]
} -returnCodes error -match glob -result {*ac_zt.dat: no such file*}

test plot-4.4 {a run folder without the bench fails} -body {
    plot_noise $cases/none [file join [temporaryDirectory] noise.png]
} -returnCodes error -match glob -result {*no run folders}

test plot-4.5 {the command fails on a missing folder and writes no plot} -body {
    set out [makeDirectory failed_plots]
    list [catch {exec tclsh $root/scripts/plot.tcl $cases/none $out zt} message] [glob -nocomplain -directory $out *]
} -result {1 {}}

cleanupTests
