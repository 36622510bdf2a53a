package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/seq
file mkdir $root/build/tests/seq
configure -tmpdir $root/build/tests/seq
source $root/scripts/seq.tcl

proc case {name} {
    global cases
    return [seq::read_file $cases/$name]
}

# failure counts

test seq-1.1 {a log with three failures} -body {
    seq::failure_count [case three.log]
} -result 3

test seq-1.2 {a log that stops before its count fails} -body {
    seq::failure_count [case missing.log]
} -returnCodes error -result {expected one failures line, found 0}

test seq-1.3 {a count that is not a number fails} -body {
    seq::failure_count [case garbled.log]
} -returnCodes error -result {garbled failures line: failures = three}

test seq-1.4 {a negative count fails} -body {
    seq::failure_count [case negative.log]
} -returnCodes error -result {garbled failures line: failures = -2}

test seq-1.5 {two count lines in one log fail} -body {
    seq::failure_count [case twice.log]
} -returnCodes error -result {expected one failures line, found 2}

test seq-1.6 {unequal counts add up in either order} -body {
    list [seq::total [list [case three.log] [case twelve.log]]] \
        [seq::total [list [case twelve.log] [case three.log]]]
} -result {15 15}

test seq-1.7 {a bad log among good ones fails the total} -body {
    seq::total [list [case three.log] [case garbled.log] [case twelve.log]]
} -returnCodes error -result {garbled failures line: failures = three}

# compile and run

test seq-2.1 {a bench that passes} -body {
    seq::failure_count [seq::run_bench passing tests/cases/seq/passing.sv [makeDirectory passing]]
} -cleanup {removeDirectory passing} -result 0

test seq-2.2 {a bench that does not compile fails} -body {
    seq::run_bench broken tests/cases/seq/broken.sv [makeDirectory broken]
} -cleanup {removeDirectory broken} -returnCodes error -match glob -result {broken does not compile:*}

test seq-2.3 {a bench that stops with an error fails, whatever it counted} -body {
    seq::run_bench fatal tests/cases/seq/fatal.sv [makeDirectory fatal]
} -cleanup {removeDirectory fatal} -returnCodes error -match glob -result {fatal ended abnormally:*}

test seq-2.4 {a missing tool fails} -body {
    seq::tool missing_simulator
} -returnCodes error -result {missing_simulator not found}

test seq-2.5 {the bench exits non-zero without its netlist} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set status [catch {exec tclsh $root/scripts/seq.tcl 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    list $status [lindex [split $output \n] 0]
} -result {1 {seq: SIGNOFF_NETLIST is not set}}

test seq-2.6 {a port mismatch counts as one failure} -body {
    set status [catch {exec env SIGNOFF_DIR=[makeDirectory mismatch] \
        SIGNOFF_NETLIST=$root/tests/cases/ports/outputs_swapped.spice tclsh $root/scripts/seq.tcl 2>@1} output]
    set lines [split [string trim $output] \n]
    list $status [string match {port check: *} [lindex $lines 0]] [lindex $lines end]
} -cleanup {removeDirectory mismatch} -result {0 1 {failures = 1}}

test seq-2.7 {the bench exits non-zero on a netlist it cannot read} -body {
    set status [catch {exec env SIGNOFF_DIR=[makeDirectory unreadable] \
        SIGNOFF_NETLIST=$root/tests/cases/ports/nonexistent.spice tclsh $root/scripts/seq.tcl 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -cleanup {removeDirectory unreadable} -match glob -result {1 {seq: couldn't open *nonexistent.spice*}}

cleanupTests
