package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/model
file mkdir $root/build/tests
configure -tmpdir $root/build/tests
source $root/scripts/model.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set pi [expr {acos(-1)}]

# readers

test model-1.1 {figures read by name} -body {
    dict get [model::read_figures $cases/figures.log] h30_re
} -result -6.163094761e-03

test model-1.2 {a garbled figure fails} -body {
    model::read_figures $cases/figures_garbled.log
} -returnCodes error -match glob -result {*garbled figure*}

test model-1.3 {a figure printed twice fails} -body {
    model::read_figures $cases/figures_twice.log
} -returnCodes error -match glob -result {*printed twice*}

test model-1.4 {a missing log fails} -body {
    model::read_figures $cases/none.log
} -returnCodes error -match glob -result {*is missing}

test model-1.5 {a missing figure fails} -body {
    model::need [model::read_figures $cases/figures.log] {h30_re zc2_im} servo
} -returnCodes error -result {servo: no figure zc2_im}

test model-1.6 {a short wrdata line fails} -body {
    model::read_columns $cases/columns_garbled.dat 2
} -returnCodes error -match glob -result {*garbled line*}

test model-1.7 {the bench sets every parameter of the model} -body {
    set handle [open $root/model/flutia.va]
    set names [regexp -all -inline -line {^\s*parameter real (\w+)} [read $handle]]
    close $handle
    set handle [open $root/benches/model/record.sp]
    set deck [read $handle]
    close $handle
    set missing {}
    foreach {line name} $names {
        if {![regexp "\\m${name}=" $deck]} {
            lappend missing $name
        }
    }
    list [expr {[llength $names] / 2}] $missing
} -result {17 {}}

# curves

test model-2.1 {crossing of a rising line} -body {
    model::crossing {{0 -1} {1 1}} 0.5
} -result 0.75

test model-2.2 {crossing of a falling line} -body {
    model::crossing {{0 1} {1 -1}} 0.5
} -result 0.25

test model-2.3 {a curve that never reaches the level fails} -body {
    model::crossing {{0 1} {1 2}} 3
} -returnCodes error -match glob -result {*never reaches*}

test model-2.4 {value between two points} -body {
    model::value_at {{0 1 10} {2 3 30}} 1.5 2
} -result 25.0

# fits, from responses written with known parameters

proc gdc_rows {vh0 g1 g2} {
    set rows {}
    for {set i 0} {$i <= 80} {incr i} {
        set vh [expr {0.2 + 0.01 * $i}]
        set u [expr {$vh - $vh0}]
        lappend rows [list $vh [expr {$g1 * $u + $g2 * $u * $u}] 0.7]
    }
    return $rows
}

test model-3.1 {g_dc's slope, curvature and rest point} -body {
    set fit [model::gdc_fit [gdc_rows 0.6 -10e-9 2e-9] 1e-9]
    list [near [dict get $fit vh0] 0.6 1e-3] [near [dict get $fit gdc1] -10e-9 0.01] \
        [near [dict get $fit gdc2] 2e-9 0.05]
} -result {1 1 1}

test model-3.2 {h(s) gives c1, c2 and ra with its sign} -body {
    set w [expr {2 * $pi * 30}]
    set result {}
    foreach ra {70e9 -70e9} {
        set fit [model::servo_fit [expr {-50e-15 / 8.8e-12}] [expr {1 / ($w * $ra * 8.8e-12)}] \
            [expr {1 / ($w * 8.8e-12)}] 30]
        lappend result [near [dict get $fit c1] 50e-15 1e-6] [near [dict get $fit c2] 8.8e-12 1e-6] \
            [near [dict get $fit ra] $ra 1e-6]
    }
    set result
} -result {1 1 1 1 1 1}

proc fast_response {rf rs c1 c2 ra frequency} {
    global pi
    set w [expr {2 * $pi * $frequency}]
    set y_re [expr {1 / $rf + 1 / $ra}]
    set y_im [expr {$w * $c1}]
    set z_re $rs
    set z_im [expr {-1 / ($w * $c2)}]
    list [expr {-($y_re * $z_re - $y_im * $z_im)}] [expr {-($y_re * $z_im + $y_im * $z_re)}]
}

test model-3.3 {fast mode gives rs and rf} -body {
    lassign [fast_response 0.6e6 6e6 50e-15 8.8e-12 70e9 1e3] h_re h_im
    set fit [model::fast_fit $h_re $h_im 1e3 50e-15 8.8e-12 70e9]
    list [near [dict get $fit rf] 0.6e6 1e-4] [near [dict get $fit rs] 6e6 1e-4]
} -result {1 1}

test model-3.4 {rs and rf swapped in the response are read as such} -body {
    lassign [fast_response 6e6 0.6e6 50e-15 8.8e-12 70e9 1e3] h_re h_im
    set fit [model::fast_fit $h_re $h_im 1e3 50e-15 8.8e-12 70e9]
    list [near [dict get $fit rf] 6e6 1e-4] [near [dict get $fit rs] 0.6e6 1e-4]
} -result {1 1}

test model-3.5 {ci, the acquisition capacitor and the differentiator} -body {
    set w [expr {2 * $pi * 10e3}]
    set rdcd 1e-5
    set tau 4e-7
    # out / vint = -s rdcd / (1 + s tau)
    set denominator [expr {1 + $w * $w * $tau * $tau}]
    set hd_re [expr {-$w * $w * $rdcd * $tau / $denominator}]
    set hd_im [expr {-$w * $rdcd / $denominator}]
    set fit [model::integrator_fit [expr {1 / ($w * 100e-15)}] [expr {1 / ($w * 2.1e-12)}] $hd_re $hd_im 10e3]
    list [near [dict get $fit ci] 100e-15 1e-6] [near [dict get $fit cacq] 2e-12 1e-6] \
        [near [dict get $fit rdcd] $rdcd 1e-6] [near [dict get $fit taud] $tau 1e-6]
} -result {1 1 1 1}

test model-3.6 {a differentiator of the wrong sign fails} -body {
    set w [expr {2 * $pi * 10e3}]
    model::integrator_fit [expr {1 / ($w * 100e-15)}] [expr {1 / ($w * 2.1e-12)}] 0 [expr {$w * 1e-5}] 10e3
} -returnCodes error -result {the differentiator has the wrong sign}

test model-3.7 {the chain's limit from a compressed current} -body {
    set limit 5e-12
    set current [expr {$limit * tanh(0.7 / (70e9 * $limit))}]
    near [model::chain_limit 0.7 $current 70e9] $limit 1e-4
} -result 1

test model-3.8 {a linear chain has no limit} -body {
    model::chain_limit -0.7 [expr {-0.7 / 70e9}] 70e9
} -result 1.0

test model-3.9 {a chain current of the wrong sign fails} -body {
    model::chain_limit 0.7 -1e-12 70e9
} -returnCodes error -match glob -result {*wrong sign*}

# recovery and the worse sign

proc ramp_back {sign} {
    set rows {}
    foreach {t e} {0 0 0.01 0 0.0101 -0.7 0.05 -0.7 0.06 0 0.1 0} {
        lappend rows [list $t [expr {$sign * $e}]]
    }
    return $rows
}

test model-4.1 {recovery of a negative excursion} -body {
    near [model::recovery [ramp_back 1] 0.01 0.05] 0.0492857 1e-5
} -result 1

test model-4.2 {recovery of a positive excursion} -body {
    near [model::recovery [ramp_back -1] 0.01 0.05] 0.0492857 1e-5
} -result 1

test model-4.3 {a record that ends outside the band has no recovery} -body {
    model::recovery {{0 0} {0.01 0} {0.02 -0.7} {0.1 -0.3}} 0.01 0.05
} -result {}

test model-4.4 {a record that never leaves the band fails} -body {
    model::recovery {{0 0} {0.01 0} {0.1 0.01}} 0.01 0.05
} -returnCodes error -match glob -result {*never leaves the band*}

test model-4.5 {the worse of two recoveries, in both orders} -body {
    list [model::worse 0.09 0.06] [model::worse 0.06 0.09]
} -result {0.09 0.09}

# the model against a step worked out by hand: vint sits at -0.4 V while the integral path moves vh
# by 1 nA / 10 nS at 0.4 V / (ra c2), less c1 / c2 of the rail at once, so vint leaves the rail at
# (0.1 - 0.4 * 50f / 8.8p) * 70e9 * 8.8p / 0.4 = 150.5 ms after the step

proc hand_run {ra sign} {
    global root cases
    set dir [makeDirectory model_hand_[string map {- m} $ra]_[string map {- m} $sign]]
    exec openvaf $root/model/flutia.va -o $dir/flutia.osdi 2>@1
    set handle [open $cases/hand.sp]
    set deck [string map [list "ra=70e9" "ra=$ra" "sign=1" "sign=$sign"] [read $handle]]
    close $handle
    set handle [open $dir/hand.sp w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $dir
    exec ngspice -b hand.sp -o hand.log 2>@1
    cd $here
    list [model::read_figures $dir/hand.log] [model::read_columns $dir/step.dat 1]
}

proc leaves_rail {rows start rail} {
    foreach row $rows {
        lassign $row t e
        if {$t > $start + 1e-3 && abs($e) < abs($rail) - 0.01} {
            return [expr {$t - $start}]
        }
    }
    return {}
}

test model-5.1 {transimpedance rdcd / ci at 10 kHz} -body {
    lassign [hand_run 70e9 1] figures rows
    near [dict get $figures zt_mohm] 100 1e-3
} -result 1

test model-5.2 {a positive step leaves the lower rail when worked out by hand} -body {
    lassign [hand_run 70e9 1] figures rows
    set t [leaves_rail $rows 0.01 -0.4]
    list [near $t 0.1505 0.02] [expr {[lindex [lindex $rows end] 1] > -0.05}]
} -result {1 1}

test model-5.3 {a negative step leaves the upper rail at the same time} -body {
    lassign [hand_run 70e9 -1] figures rows
    set t [leaves_rail $rows 0.01 0.4]
    list [near $t 0.1505 0.02] [expr {[lindex [lindex $rows end] 1] < 0.05}]
} -result {1 1}

test model-5.4 {with the integral path's sign reversed, vint never comes back} -body {
    lassign [hand_run -70e9 1] figures rows
    model::recovery $rows 0.01 0.05
} -result {}

cleanupTests
