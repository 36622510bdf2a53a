package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/flow
file mkdir $root/build/tests
configure -tmpdir $root/build/tests

source $root/scripts/flow.tcl

proc case {name} {
    global cases
    flow::slurp $cases/$name
}

# exit code and last line of the script, run as the bench runs it
proc bench {args} {
    global root
    set status [catch {exec env {*}$args tclsh $root/scripts/flow.tcl 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

# routed layout

test flow-1.1 {seven violations of the detailed router's first pass} -body {
    flow::drc_count [case route_drc_7.rpt]
} -result 7

test flow-1.2 {an empty DRC report is clean} -body {
    flow::drc_count [case route_drc_clean.rpt]
} -result 0

test flow-1.3 {a garbled DRC report fails} -body {
    flow::drc_count [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result "unparsed line in the DRC report: Error:*"

test flow-1.4 {a missing DRC report fails} -body {
    flow::slurp $cases/5_route_drc.rpt
} -returnCodes error -match glob -result "missing *"

test flow-1.5 {antenna count from the net summary, not the pins} -body {
    list [flow::antenna_count [case readback_slow.log]] [flow::antenna_count [case readback_negative.log]]
} -result {0 2}

test flow-1.6 {nets of a design routed only globally} -body {
    list [flow::unrouted_count [case readback_slow.log]] [flow::unrouted_count [case readback_unrouted.log]]
} -result {0 60}

test flow-1.7 {a readback without the layout checks fails} -body {
    list [catch {flow::antenna_count [case readback_fast.log]}] [catch {flow::unrouted_count [case readback_fast.log]}]
} -result {1 1}

# timing

test flow-2.1 {slacks of the slow corner} -body {
    flow::slacks [case readback_slow.log]
} -result {setup 18.8185 hold 0.9062}

test flow-2.2 {negative slacks keep their sign} -body {
    flow::slacks [case readback_negative.log]
} -result {setup -0.3125 hold -0.0150}

test flow-2.3 {the worse corner for each check, hold from the fast one} -body {
    flow::worst [dict create slow [flow::slacks [case readback_slow.log]] fast [flow::slacks [case readback_fast.log]]]
} -result {setup 18.8185 hold 0.2190}

test flow-2.4 {the same corners in the other order} -body {
    flow::worst [dict create fast [flow::slacks [case readback_fast.log]] slow [flow::slacks [case readback_slow.log]]]
} -result {setup 18.8185 hold 0.2190}

test flow-2.5 {each check takes its own worst corner, in both orders} -body {
    set first {setup -0.5 hold 0.3}
    set second {setup 2.0 hold -0.1}
    list [flow::worst [dict create a $first b $second]] [flow::worst [dict create b $second a $first]]
} -result {{setup -0.5 hold -0.1} {setup -0.5 hold -0.1}}

test flow-2.6 {an unconstrained design fails} -body {
    flow::slacks [case readback_unconstrained.log]
} -returnCodes error -result "unparsed setup slack 'INF'"

test flow-2.7 {a report in picoseconds fails} -body {
    flow::slacks [case readback_picoseconds.log]
} -returnCodes error -result "the readback's time unit is not 1 ns"

test flow-2.8 {a session that stopped before hold fails} -body {
    flow::slacks [case readback_truncated.log]
} -returnCodes error -result "no single hold slack in the readback"

test flow-2.9 {no corner at all fails} -body {
    flow::worst {}
} -returnCodes error -result "no corner to judge"

# the bench itself, each case stopped before the flow starts

test flow-3.1 {no netlist from signoff} -body {
    bench -u SIGNOFF_NETLIST SIGNOFF_DIR=[makeDirectory flow_bench]
} -result {1 {flow: SIGNOFF_NETLIST is not set}}

test flow-3.2 {openroad missing from the path} -body {
    bench SIGNOFF_DIR=[makeDirectory flow_bench] SIGNOFF_NETLIST=$root/spice/flutia_seq.spice PATH=/usr/bin:/bin
} -result {1 {flow: openroad is not on the path}}

test flow-3.3 {a netlist file that is not there} -body {
    bench SIGNOFF_DIR=[makeDirectory flow_bench] SIGNOFF_NETLIST=$cases/nonexistent.spice
} -match glob -result {1 {flow: missing *nonexistent.spice}}

cleanupTests
