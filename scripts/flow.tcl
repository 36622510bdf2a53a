#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ports.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell flutia_seq
    variable supplies {dvdd dvss}
    variable corners {slow fast}
}

# report parsing

proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+\S} $line]} {
            error "unparsed line in the DRC report: $line"
        }
    }
    return $count
}

proc flow::antenna_count {text} {
    set found [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {[llength $found] != 2} {
        error "no single antenna summary in the readback"
    }
    return [lindex $found 1]
}

proc flow::unrouted_count {text} {
    set found [regexp -all -inline -line {^unrouted nets: (\d+)$} $text]
    if {[llength $found] != 2} {
        error "no single count of unrouted nets in the readback"
    }
    return [lindex $found 1]
}

proc flow::slacks {text} {
    if {![regexp -line {^\s*time 1ns$} $text]} {
        error "the readback's time unit is not 1 ns"
    }
    set number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
    set result {}
    foreach {path check} {max setup min hold} {
        set found [regexp -all -inline -line "^worst slack $path (\\S+)$" $text]
        if {[llength $found] != 2} {
            error "no single $check slack in the readback"
        }
        set value [lindex $found 1]
        if {![regexp "^$number\$" $value]} {
            error "unparsed $check slack '$value'"
        }
        dict set result $check $value
    }
    return $result
}

# worst of each check over the corners, from a dict of corner to slacks
proc flow::worst {slacks} {
    if {[dict size $slacks] == 0} {
        error "no corner to judge"
    }
    set result {}
    dict for {corner checks} $slacks {
        foreach check {setup hold} {
            set value [dict get $checks $check]
            if {![dict exists $result $check] || $value < [dict get $result $check]} {
                dict set result $check $value
            }
        }
    }
    return $result
}

# running the flow

proc flow::slurp {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set lines [split [string trimright [slurp $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        error "[lindex $args 0] failed, see $log"
    }
}

proc flow::readback {path libraries results layout} {
    set file [open $path w]
    foreach library $libraries {
        puts $file "read_liberty $library"
    }
    puts $file [join [list \
        "read_db $results/6_final.odb" \
        "read_sdc $results/6_final.sdc" \
        "read_spef $results/6_final.spef" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "report_units" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4"] \n]
    if {$layout} {
        puts $file {check_antennas
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {![$net isSpecial] && $pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted nets: $unrouted"
report_check_types -max_slew -max_capacitance -max_fanout -violators}
    }
    close $file
}

proc flow::main {} {
    variable root
    variable cell
    variable supplies
    variable corners
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path"
        }
    }
    set flow_home $env(FLOW_HOME)
    if {![file exists $flow_home/Makefile]} {
        set flow_home $flow_home/flow
    }
    set out [file normalize $env(SIGNOFF_DIR)]

    # interface cell against the RTL
    set problems [ports::problems [slurp $env(SIGNOFF_NETLIST)] [slurp $root/rtl/$cell.sv] $cell $cell $supplies]
    foreach problem $problems {
        puts "port check: $problem"
    }
    set mismatches [llength $problems]

    # stock flow, from a clean work folder
    set work $out/orfs
    file delete -force $work
    set make [list make -C $flow_home --no-print-directory DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
    set start [clock seconds]
    run $out/flow.log {*}$make
    puts "flow: [expr {[clock seconds] - $start}] s"

    run $out/variables.log {*}$make print-RESULTS_DIR print-REPORTS_DIR {*}[lmap corner $corners {
        string cat print- [string toupper $corner] _LIB_FILES
    }]
    set variables {}
    foreach line [split [slurp $out/variables.log] \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} {
            dict set variables $name $value
        }
    }

    # routed result, one corner a session
    set slacks {}
    foreach corner $corners {
        set libraries [dict get $variables [string toupper $corner]_LIB_FILES]
        if {[llength $libraries] == 0} {
            error "no Liberty for the $corner corner"
        }
        set layout [expr {$corner eq [lindex $corners 0]}]
        readback $out/readback_$corner.tcl $libraries [dict get $variables RESULTS_DIR] $layout
        run $out/readback_$corner.log openroad -no_init -exit -threads 1 $out/readback_$corner.tcl
        set text [slurp $out/readback_$corner.log]
        dict set slacks $corner [slacks $text]
        if {$layout} {
            set drc [drc_count [slurp [dict get $variables REPORTS_DIR]/5_route_drc.rpt]]
            set antennas [antenna_count $text]
            set unrouted [unrouted_count $text]
        }
        puts "$corner: setup [dict get $slacks $corner setup] ns, hold [dict get $slacks $corner hold] ns"
    }
    puts "routed: $drc DRC, $antennas antenna, $unrouted unrouted, $mismatches port mismatch"

    set worst [worst $slacks]
    puts "violations = [expr {$drc + $antennas + $unrouted + $mismatches}]"
    puts "setup_slack_ns = [dict get $worst setup]"
    puts "hold_slack_ns = [dict get $worst hold]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
