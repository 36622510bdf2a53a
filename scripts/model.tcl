# usage: tclsh scripts/model.tcl, as signoff's model command bench (SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_CORNER set); prints recover_ms, zt_error_db and the fitted parameters

namespace eval model {
    variable pi [expr {acos(-1)}]
    variable band 0.05
    variable step_a 1e-9
    variable step_at 10e-3
}

# readers

proc model::read_figures {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set figures [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: garbled figure: $line"
            }
            if {[dict exists $figures $name]} {
                error "$path: $name printed twice"
            }
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

proc model::need {figures names where} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where: no figure $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# wrdata columns: x y for each vector, x repeated
proc model::read_columns {path count} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set rows {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            close $handle
            error "$path: garbled line: $line"
        }
        set row [list [lindex $fields 0]]
        foreach {x y} $fields {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                close $handle
                error "$path: garbled line: $line"
            }
            lappend row $y
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# curves

# x where column y first crosses value, by linear interpolation
proc model::crossing {rows value {column 1}} {
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        set y [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {($y0 - $value) * ($y - $value) <= 0 && $y != $y0} {
                return [expr {$x0 + ($value - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    error "the curve never reaches $value"
}

proc model::value_at {rows x {column 1}} {
    set previous {}
    foreach row $rows {
        set xi [lindex $row 0]
        set yi [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {($x0 - $x) * ($xi - $x) <= 0 && $xi != $x0} {
                return [expr {$y0 + ($x - $x0) * ($yi - $y0) / ($xi - $x0)}]
            }
        }
        set previous [list $xi $yi]
    }
    error "the curve does not reach $x"
}

# g_dc's current into in against vh: zero at vh0, quadratic through the two 1 nA points
proc model::gdc_fit {rows current} {
    set vh0 [crossing $rows 0]
    set u_sink [expr {[crossing $rows [expr {-$current}]] - $vh0}]
    set u_source [expr {[crossing $rows $current] - $vh0}]
    set det [expr {$u_sink * $u_source * ($u_source - $u_sink)}]
    if {$det == 0} {
        error "g_dc's curve is flat"
    }
    set a2 [expr {($current * $u_sink + $current * $u_source) / $det}]
    set a1 [expr {(-$current - $a2 * $u_sink * $u_sink) / $u_sink}]
    return [dict create vh0 $vh0 gdc1 $a1 gdc2 $a2 u_sink $u_sink u_source $u_source]
}

# h(s) = (c1 / c2) (1 + 1 / (s ra c1)) from vh / vint, and c2 from vh per ampere into the summing node
proc model::servo_fit {h_re h_im zc2_im frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    if {$zc2_im <= 0} {
        error "c2 reads negative or open"
    }
    if {$h_im == 0} {
        error "h(s) has no integral part"
    }
    set c2 [expr {1 / ($w * $zc2_im)}]
    set c1 [expr {-$h_re * $c2}]
    set ra [expr {1 / ($w * $h_im * $c2)}]
    return [dict create c1 $c1 c2 $c2 ra $ra]
}

# fast mode: -h = (1/rf + 1/ra + s c1)(rs + 1/(s c2)), solved for rs and rf
proc model::fast_fit {h_re h_im frequency c1 c2 ra} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    set p [expr {-$h_re}]
    set q [expr {-$h_im}]
    set b [expr {$w * $c1}]
    set x [expr {1 / ($w * $c2)}]
    set c [expr {$b * $x * $x - $p * $x}]
    set root [expr {$q * $q - 4 * $b * $c}]
    if {$root < 0 || $c >= 0} {
        error "fast mode does not fit a series rs and a parallel rf"
    }
    set rs [expr {2 * $c / ($q - sqrt($root))}]
    set conductance [expr {($b * $rs - $q) / $x - 1 / $ra}]
    if {$rs <= 0 || $conductance <= 0} {
        error "fast mode fits no positive rs and rf"
    }
    return [dict create rs $rs rf [expr {1 / $conductance}]]
}

# ci from vint per ampere into in, and the differentiator's rd cd and pole from out / vint
proc model::integrator_fit {zin_im zfast_im hd_re hd_im frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    if {$zin_im <= 0 || $zfast_im <= 0} {
        error "the integrator reads no capacitance"
    }
    set ci [expr {1 / ($w * $zin_im)}]
    set cacq [expr {1 / ($w * $zfast_im) - $ci}]
    set magnitude [expr {$hd_re * $hd_re + $hd_im * $hd_im}]
    if {$magnitude == 0} {
        error "the differentiator passes nothing"
    }
    set inverse_re [expr {$hd_re / $magnitude}]
    set inverse_im [expr {-$hd_im / $magnitude}]
    if {$inverse_im <= 0} {
        error "the differentiator has the wrong sign"
    }
    set rdcd [expr {1 / ($w * $inverse_im)}]
    set taud [expr {-$inverse_re * $rdcd}]
    return [dict create ci $ci cacq $cacq rdcd $rdcd taud $taud]
}

# chain current limit of one sign: limit tanh(v / (ra limit)) passes the current measured at v
proc model::chain_limit {v current ra} {
    set linear [expr {$v / $ra}]
    if {$linear * $current <= 0} {
        error "the chain passes current of the wrong sign at [format %.3f $v] V"
    }
    set target [expr {abs($current)}]
    set linear [expr {abs($linear)}]
    if {$target >= 0.999 * $linear} {
        return 1.0
    }
    set low $target
    set high [expr {1e6 * $linear}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {$middle * tanh($linear / $middle) > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# time from the step until the error last leaves the band; empty if it ends outside it
proc model::recovery {rows start band} {
    set last_out {}
    set previous {}
    foreach row $rows {
        lassign $row t e
        if {$t < $start} {
            set previous $row
            continue
        }
        if {abs($e) >= $band} {
            set last_out $row
        }
        set previous $row
    }
    if {$last_out eq {}} {
        error "the error never leaves the band, so the step did not reach the integrator"
    }
    if {abs([lindex $previous 1]) >= $band} {
        return {}
    }
    set index [lsearch -exact $rows $last_out]
    lassign $last_out t0 e0
    lassign [lindex $rows [expr {$index + 1}]] t1 e1
    set level [expr {$e0 > 0 ? $band : -$band}]
    set t [expr {$t0 + ($level - $e0) * ($t1 - $t0) / ($e1 - $e0)}]
    return [expr {$t - $start}]
}

proc model::worse {a b} {
    expr {$a > $b ? $a : $b}
}

# runs

proc model::run_deck {name body parameters} {
    global env
    variable root
    variable dir
    set handle [open $body]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set deck [open [file join $dir $name.sp] w]
    puts $deck [lindex $lines 0]
    foreach {key value} $parameters {
        puts $deck ".param $key=$value"
    }
    puts $deck ".include \"$env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
    puts $deck [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    close $deck
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(Error|.*fatal)} $line]} {
            error "$name: $line"
        }
        # a failed operating point turns into a transient one without an error
        if {[string match "Note: Transient op started*" $line]} {
            error "$name: the operating point failed"
        }
    }
    return [read_figures $log]
}

proc model::main {} {
    global env
    variable root
    variable dir
    variable pi
    variable band
    variable step_a
    variable step_at
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set; this script runs as signoff's model bench"
        }
    }
    foreach tool {ngspice openvaf} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is missing"
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set dir $env(SIGNOFF_DIR)
    cd $dir

    # the kit's decks parse as signoff runs them
    set init [open .spiceinit w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    if {[catch {exec openvaf [file join $root model flutia.va] -o flutia.osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }

    # g_dc and its pedestal
    run_deck gdc [file join $root benches model gdc.sp] {}
    set sweep [read_columns gdc_sweep.dat 2]
    set gdc [gdc_fit $sweep $step_a]
    set vref [value_at $sweep [dict get $gdc vh0] 2]

    # servo chain and h(s)
    run_deck chain [file join $root benches model chain.sp] {}
    set figures [run_deck servo [file join $root benches model servo.sp] {}]
    lassign [need $figures {h30_re h30_im h30_hz zc2_im hfast_re hfast_im hfast_hz} servo] \
        h_re h_im h_hz zc2_im hfast_re hfast_im hfast_hz
    set servo [servo_fit $h_re $h_im $zc2_im $h_hz]
    set fast [fast_fit $hfast_re $hfast_im $hfast_hz [dict get $servo c1] [dict get $servo c2] [dict get $servo ra]]
    set chain {}
    foreach row [read_columns servo_chain.dat 2] {
        lappend chain [lrange $row 1 2]
    }

    # integrator, its limits and the differentiator
    set figures [run_deck integrator [file join $root benches model integrator.sp] [list vh_rest [dict get $gdc vh0]]]
    lassign [need $figures {zin_im zin_hz zfast_im zfast_hz hd_re hd_im vint_low vint_high} integrator] \
        zin_im zin_hz zfast_im zfast_hz hd_re hd_im vint_low vint_high
    if {$zin_hz != $zfast_hz} {
        error "integrator: the fast-mode run is at [expr {$zfast_hz}] Hz, the normal one at [expr {$zin_hz}] Hz"
    }
    set integrator [integrator_fit $zin_im $zfast_im $hd_re $hd_im $zin_hz]
    set ra [dict get $servo ra]
    set ilim_pos [chain_limit [expr {$ra > 0 ? $vint_high : $vint_low}] \
        [value_at $chain [expr {$ra > 0 ? $vint_high : $vint_low}]] $ra]
    set ilim_neg [chain_limit [expr {$ra > 0 ? $vint_low : $vint_high}] \
        [value_at $chain [expr {$ra > 0 ? $vint_low : $vint_high}]] $ra]

    # the transistors' transimpedance
    set figures [run_deck channel [file join $root benches model channel.sp] {}]
    lassign [need $figures {zt_transistor_mohm} channel] zt_transistor

    # the model's records, longer until both signs are back
    set parameters [list \
        m_ci [dict get $integrator ci] m_cacq [dict get $integrator cacq] \
        m_vint_low $vint_low m_vint_high $vint_high \
        m_rdcd [dict get $integrator rdcd] m_taud [dict get $integrator taud] \
        m_c1 [dict get $servo c1] m_c2 [dict get $servo c2] m_ra $ra \
        m_ilim_pos $ilim_pos m_ilim_neg $ilim_neg \
        m_rf [dict get $fast rf] m_rs [dict get $fast rs] \
        m_gdc1 [dict get $gdc gdc1] m_gdc2 [dict get $gdc gdc2] m_vh0 [dict get $gdc vh0] m_vref $vref]
    foreach record {1 5} {
        set figures [run_deck record [file join $root benches model record.sp] [concat $parameters [list m_record $record]]]
        set pos [recovery [read_columns step_pos.dat 1] $step_at $band]
        set neg [recovery [read_columns step_neg.dat 1] $step_at $band]
        if {$pos ne {} && $neg ne {}} {
            break
        }
    }
    lassign [need $figures {zt_model_mohm} record] zt_model

    # parameters, then the figures
    puts [format "model at %s: ci %.1f fF, cacq %.2f pF, vint %+.3f to %+.3f V, zt %.1f MOhm, rd cf pole %.0f kHz" \
        $env(SIGNOFF_CORNER) [expr {[dict get $integrator ci] * 1e15}] [expr {[dict get $integrator cacq] * 1e12}] \
        $vint_low $vint_high [expr {[dict get $integrator rdcd] / [dict get $integrator ci] / 1e6}] \
        [expr {1 / (2 * $pi * [dict get $integrator taud]) / 1e3}]]
    puts [format "model at %s: c1 %.1f fF, c2 %.2f pF, ra %.1f GOhm, rf %.2f MOhm, rs %.2f MOhm" \
        $env(SIGNOFF_CORNER) [expr {[dict get $servo c1] * 1e15}] [expr {[dict get $servo c2] * 1e12}] \
        [expr {$ra / 1e9}] [expr {[dict get $fast rf] / 1e6}] [expr {[dict get $fast rs] / 1e6}]]
    puts [format "model at %s: g_dc %.2f nS at vh0 %.3f V (%.2f and %.2f nS to the 1 nA points), chain limit %s / %s" \
        $env(SIGNOFF_CORNER) [expr {-[dict get $gdc gdc1] * 1e9}] [dict get $gdc vh0] \
        [expr {$step_a / [dict get $gdc u_sink] * 1e9}] [expr {-$step_a / [dict get $gdc u_source] * 1e9}] \
        [expr {$ilim_pos >= 1 ? "none" : [format "%.2f pA" [expr {$ilim_pos * 1e12}]]}] \
        [expr {$ilim_neg >= 1 ? "none" : [format "%.2f pA" [expr {$ilim_neg * 1e12}]]}]]

    foreach {name value} [list pos $pos neg $neg] {
        if {$value eq {}} {
            puts "the $name step had not come back within 50 mV after 5 s, so its figure is the record's length"
            set $name 5
        }
    }
    puts [format "recover_pos_ms = %.4g" [expr {$pos * 1e3}]]
    puts [format "recover_neg_ms = %.4g" [expr {$neg * 1e3}]]
    puts [format "recover_ms = %.4g" [expr {[worse $pos $neg] * 1e3}]]
    puts [format "zt_model_mohm = %.5g" $zt_model]
    puts [format "zt_transistor_mohm = %.5g" $zt_transistor]
    puts [format "zt_error_db = %.4g" [expr {abs(20 * log10($zt_model / $zt_transistor))}]]
    puts [format "ci_ff = %.5g" [expr {[dict get $integrator ci] * 1e15}]]
    puts [format "vint_low_mv = %.5g" [expr {$vint_low * 1e3}]]
    puts [format "vint_high_mv = %.5g" [expr {$vint_high * 1e3}]]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
