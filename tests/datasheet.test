package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/datasheet
file mkdir $root/build/tests
configure -tmpdir $root/build/tests
source $root/scripts/datasheet.tcl

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# a copy of the case run with one file replaced, and the plots beside the output
proc run_case {name args} {
    global root cases
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    file copy $cases/run $folder/run
    foreach {file text} $args {
        if {$text eq "delete"} {
            file delete $folder/run/$file
        } else {
            write_file $folder/run/$file $text
        }
    }
    foreach image {datasheet_zt.png datasheet_noise.png datasheet_wake.png gdc_core_layout.png} {
        write_file $folder/doc/$image ""
    }
    set status [catch {exec tclsh $root/scripts/datasheet.tcl -config tests/cases/datasheet/flutia.toml \
        -pending $cases/pending $folder/run $folder/doc/datasheet.rst 2>@1} message]
    set text [expr {[file exists $folder/doc/datasheet.rst] ? [read_text $folder/doc/datasheet.rst] : ""}]
    file delete -force $folder
    return [list $status $message $text]
}

# the rows of the first list-table under a heading, header left out and escapes undone
proc table_under {text heading} {
    set start [string first "\n$heading\n" $text]
    set rows {}
    set inside 0
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list $cell]
            set inside 1
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lset rows end end+1 $cell
        } elseif {$inside && $line eq ""} {
            break
        }
    }
    return [lmap row [lrange $rows 1 end] {lmap cell $row {regsub -all {\\(.)} $cell {\1}}}]
}

# input range

test datasheet-1.1 {the input range at 1 kHz with Ci 100 fF and a 300 mV swing} -body {
    near [input_range 100 -300 400 1e3] [expr {2 * acos(-1) * 1e3 * 100e-15 * 0.3}]
} -result 1

test datasheet-1.2 {the smaller swing sets the range, whichever side it is on} -body {
    list [near [input_range 100 -300 400 1e3] 1.8849556e-10] [near [input_range 100 -400 300 1e3] 1.8849556e-10]
} -result {1 1}

test datasheet-1.3 {the range grows with frequency and with Ci} -body {
    list [near [input_range 100 -300 400 100e3] 1.8849556e-8] [near [input_range 200 -300 400 1e3] 3.7699112e-10]
} -result {1 1}

test datasheet-1.4 {a lower limit above vref fails} -body {
    input_range 100 300 400 1e3
} -returnCodes error -match glob -result {*either side of vref}

test datasheet-1.5 {an upper limit below vref fails} -body {
    input_range 100 -300 -400 1e3
} -returnCodes error -match glob -result {*either side of vref}

# worst and best

test datasheet-2.1 {the worst of a lower limit is the smallest, in either order} -body {
    set entries {{366.9 tt} {308.3 ss} {450.9 ff}}
    list [worst_entry $entries 200 ""] [worst_entry [lreverse $entries] 200 ""]
} -result {{308.3 ss} {308.3 ss}}

test datasheet-2.2 {the worst of an upper limit is the largest, in either order} -body {
    set entries {{7.87 {tt temp=0}} {9.58 {ff temp=70}}}
    list [worst_entry $entries "" 12] [worst_entry [lreverse $entries] "" 12]
} -result {{9.58 {ff temp=70}} {9.58 {ff temp=70}}}

test datasheet-2.3 {the worst of a window is the one nearest either edge, in either order} -body {
    set entries {{-3.5 ss} {2.0 ss} {4.0 tt}}
    list [worst_entry $entries -50 50] [worst_entry [lreverse $entries] -50 50] \
        [worst_entry {{-4.0 tt} {3.5 ss}} -50 50] [worst_entry {{3.5 ss} {-4.0 tt}} -50 50]
} -result {{4.0 tt} {4.0 tt} {-4.0 tt} {-4.0 tt}}

test datasheet-2.4 {the worst of an asymmetric window} -body {
    list [worst_entry {{520 a} {590 b}} 400 600] [worst_entry {{590 b} {520 a}} 400 600] \
        [worst_entry {{430 c} {560 d}} 400 600] [worst_entry {{560 d} {430 c}} 400 600]
} -result {{590 b} {590 b} {430 c} {430 c}}

test datasheet-2.5 {the best is the one furthest inside, in either order} -body {
    set entries {{366.9 tt} {308.3 ss} {450.9 ff}}
    list [best_entry $entries 1000 ""] [best_entry [lreverse $entries] 1000 ""] \
        [best_entry {{0.09 a} {0.12 b}} "" 0.02] [best_entry {{0.12 b} {0.09 a}} "" 0.02]
} -result {{450.9 ff} {450.9 ff} {0.09 a} {0.09 a}}

test datasheet-2.6 {no values, no worst} -body {
    worst_entry {} 0 1
} -returnCodes error -result {no values}

# reading signoff's files

test datasheet-3.1 {values.csv, with a quoted place} -body {
    set values [read_values $cases/run/spec/values.csv]
    list [llength [dict get $values dc_offset]] [dict get $values leak_read_mismatch]
} -result {4 {{0.091572114 {tt, sigma/mean of 20 samples} schematic}}}

test datasheet-3.2 {a values.csv with another header fails} -body {
    read_values [makeFile "row,where,value,unit\nbandwidth,tt,300,kHz" header.csv]
} -returnCodes error -match glob -result {*header*}

test datasheet-3.3 {a value that is not a number fails} -body {
    read_values [makeFile "row,where,value,unit,netlist\nbandwidth,tt,3OO,kHz,schematic" number.csv]
} -returnCodes error -match glob -result {*:2: not a number: 3OO}

test datasheet-3.4 {an unquoted comma in a place fails} -body {
    read_values [makeFile "row,where,value,unit,netlist\nleak,tt, sigma/mean,0.09,,schematic" fields.csv]
} -returnCodes error -match glob -result {*:2: not five fields}

test datasheet-3.5 {a netlist that signoff does not write fails} -body {
    read_values [makeFile "row,where,value,unit,netlist\nbandwidth,tt,300,kHz,extracted" netlist.csv]
} -returnCodes error -match glob -result {*not layout, schematic or configured: extracted}

test datasheet-3.6 {table.md, with an escaped bar in a row} -body {
    set table [read_table [makeFile "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| a \\| b | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met |" bar.md]]
    list [dict get [lindex $table 0] Row] [dict get [lindex $table 0] Status] [dict get [lindex $table 0] Unit]
} -result {{a | b} met {}}

test datasheet-3.7 {a table row with a cell missing fails} -body {
    read_table [makeFile "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| a | at most 1 | 0.5 | tt | 0.5 | 0.5 | met |" short.md]
} -returnCodes error -match glob -result {*:3: 7 cells, not 8}

test datasheet-3.8 {the model's figures, each once} -body {
    read_figures $cases/run/spec/model/ss/command.log {ci_ff vint_low_mv vint_high_mv recover_ms}
} -result {ci_ff 104.0 vint_low_mv -420.0 vint_high_mv 250.0 recover_ms 231.5}

test datasheet-3.9 {a figure missing from the log fails} -body {
    read_figures [makeFile "ci_ff = 100\nvint_low_mv = -300" short.log] {ci_ff vint_low_mv vint_high_mv}
} -returnCodes error -match glob -result {*no vint_high_mv}

test datasheet-3.10 {a figure printed twice fails} -body {
    read_figures [makeFile "ci_ff = 100\nci_ff = 101" twice.log] {ci_ff}
} -returnCodes error -match glob -result {*more than once}

test datasheet-3.11 {a figure that is not a number fails} -body {
    read_figures [makeFile "ci_ff = 1OO" garbled.log] {ci_ff}
} -returnCodes error -match glob -result {*not a number: 1OO}

test datasheet-3.12 {a missing log fails} -body {
    read_figures [file join [temporaryDirectory] none.log] {ci_ff}
} -returnCodes error -match glob -result {*no such file}

test datasheet-3.13 {the configuration with its include, in order} -body {
    lassign [read_config $cases/flutia.toml] top tables
    list [dict get $top include] [lmap spec [config_tables $tables spec] {dict get $spec name}] \
        [dict get [lindex [config_tables $tables spec] 1] about] [dict get [lindex [config_tables $tables corner] 1] res]
} -result {tests/cases/datasheet/limits.toml {bandwidth noise dc_offset recover sequencer_bench bandwidth_stretch leak_read_mismatch} {input-referred noise, 100 Hz to 100 kHz # not a comment} high}

test datasheet-3.14 {a line the configuration reader cannot read fails} -body {
    read_config [makeFile "\[\[spec\]\]\nname = \"noise\"\nmax 12" garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:3: cannot read this line}

test datasheet-3.15 {an array over several lines fails} -body {
    read_config [makeFile "cells = \[\"bias\",\n  \"por\"\]" array.toml]
} -returnCodes error -match glob -result {*cannot read the value*}

test datasheet-3.16 {pending keys may hold a star} -body {
    set pending [read_pending $cases/pending]
    list [pending_reason $pending flutia:spec:sequencer_bench] [pending_reason $pending flutia:spec:noise]
} -result {{not built yet: the sequencer's self-checking bench} {}}

test datasheet-3.17 {a pending key with no reason fails} -body {
    read_pending [makeFile "flutia:spec:noise\n" pending]
} -returnCodes error -match glob -result {*:1: no reason after the key}

# text

test datasheet-4.1 {places, limits, statuses and sources} -body {
    list [where_text "ff temp=70.0"] [where_text "tt sample 11"] [where_text "tt, sigma/mean of 20 samples"] \
        [limit_text -50 50 mV] [limit_text 200 "" kHz] [limit_text "" 0.02 ""] \
        [status_text "missed on the schematic (stretch)"] [status_text "not measured"] \
        [source_text model schematic {}] [source_text ac schematic gdc_core] [source_text ac schematic {}] \
        [source_text ac layout {}] [source_text ac configured gdc_core]
} -result {{ff, 70 C} {tt, sample 11} {tt, sigma/mean of 20 samples} {-50 to 50 mV} {at least 200 kHz} {at most 0.02} {missed (stretch)} {not measured} model {schematic, gdc_core extracted} schematic {extracted layout} {extracted layout}}

test datasheet-4.7 {the sequencer's benches are named as RTL and routed layout} -body {
    list [source_text seq schematic {}] [source_text flow schematic {}]
} -result {{schematic (RTL in Icarus)} {extracted (routed sequencer)}}

test datasheet-4.8 {a row of the powerup bench carries its condition, a row of another bench none} -body {
    list [shown_title "vref when ready rises" powerup] [shown_title "active power" power]
} -result {{vref when ready rises (measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V)} {active power}}

test datasheet-4.9 {each bench with a condition is a bench of the channel's configuration} -body {
    lassign [read_config $root/signoff/flutia.toml] top tables
    set benches [lmap bench [config_tables $tables bench] {dict get $bench name}]
    lmap name [dict keys $bench_conditions] {expr {$name in $benches}}
} -result 1

test datasheet-4.10 {the powerup bench ramps each supply over 100 us with pd low, as its condition says} -body {
    set deck [read_text $root/benches/powerup.sp]
    list [regexp -line {^vavdd avdd 0 pwl\(0 0 \{avdd_start\} 0 \{avdd_start \+ 100u\} \{vdd\}\)$} $deck] \
        [regexp -line {^vdvdd dvdd 0 pwl\(0 0 \{dvdd_start\} 0 \{dvdd_start \+ 100u\} \{dvdd\}\)$} $deck] \
        [regexp -line {^vpd pd0 0 pwl\(0 0 2\.15m 0 } $deck]
} -result {1 1 1}

test datasheet-4.6 {a configured netlist with no extracted cell fails} -body {
    source_text ac configured {}
} -returnCodes error -match glob -result {*not an extracted layout}

test datasheet-4.2 {an unknown status fails} -body {
    status_text "passed"
} -returnCodes error -match glob -result {unknown status*}

test datasheet-4.3 {currents} -body {
    list [current_text 1.886e-11] [current_text 1.886e-10] [current_text 1.886e-8] [current_text 2.5e-6]
} -result {{18.9 pA} {189 pA} {18.9 nA} {2.5 uA}}

test datasheet-4.4 {every port of the top cell has its line} -body {
    lmap row [ports_rows $root/spice/flutia.spice] {lindex $row 0}
} -result {in out dcout pd clk ready avdd avss dvdd dvss}

test datasheet-4.5 {a port with no description fails} -body {
    ports_rows [makeFile ".subckt flutia in out dcout pd clk ready avdd avss dvdd dvss trim\n.ends" flutia.spice]
} -returnCodes error -match glob -result {*the port trim has no description}

# the whole datasheet from the case run

test datasheet-5.1 {the case run gives a datasheet} -body {
    lassign [run_case whole] status message text
    list $status [regexp {SIGNOFF OPEN} $text] [regexp -line {^     - 308.3 kHz$} $text] \
        [regexp -line {^     - -3.511 mV$} $text] [regexp {450.9 kHz \(ff\)} $text] \
        [regexp {not built yet: the sequencer's self-checking bench} $text] \
        [regexp -line {commit [0-9a-f]{7,}.*, dated [0-9]{4}-[0-9]{2}-[0-9]{2}} $text]
} -result {0 1 1 1 1 1 1}

test datasheet-5.2 {each figure names where it comes from} -body {
    lassign [run_case sources] status message text
    lmap row [table_under $text Results] {list [lindex $row 0] [lindex $row 4]}
} -result {{{-3 dB bandwidth of the transimpedance, 1 pF source} {schematic, gdc_core extracted}} {{input-referred noise, 100 Hz to 100 kHz # not a comment} {schematic, gdc_core extracted}} {dc_offset schematic} {{back within 50 mV after a 1 nA step, on the model} model} {{self-checking bench and reset test in Icarus} {not run}} {bandwidth_stretch {schematic, gdc_core extracted}} {{sigma over mean of the leakage read} schematic}}

test datasheet-5.3 {vint's bound on the input range at each corner up to 10 kHz, from the model's swings} -body {
    lassign [run_case range] status message text
    table_under $text "Input range"
} -result {{tt 100 {-300 to 450} {18.8 pA} {188 pA} {1.88 nA}} {ss 104 {-420 to 250} {16.3 pA} {163 pA} {1.63 nA}} {ff 95 {-350 to 380} {20.9 pA} {209 pA} {2.09 nA}}}

test datasheet-5.4 {the recovery time at each corner} -body {
    lassign [run_case recovery] status message text
    table_under $text "Overload recovery"
} -result {{tt 150.1 160.2 160.2} {ss 231.5 198 231.5} {ff 110.3 120.7 120.7}}

test datasheet-5.5 {a corner's model log missing fails and writes nothing} -body {
    lassign [run_case no_model spec/model/ff/command.log delete] status message text
    list $status [string match {*model/ff/command.log: no such file*} $message] $text
} -result {1 1 {}}

test datasheet-5.6 {a model log without the swing fails} -body {
    lassign [run_case no_swing spec/model/tt/command.log "ci_ff = 100\nvint_low_mv = -300\nrecover_ms = 1\nrecover_pos_ms = 1\nrecover_neg_ms = 1\n"] status message
    list $status [string match {*no vint_high_mv*} $message]
} -result {1 1}

test datasheet-5.7 {a row with no figure and no pending reason fails} -body {
    set table [string map {{| at least 200 | 308.32 | kHz | ss | 308.32 | 450.88 | met on the schematic |} {| at least 200 |  | kHz |  |  |  | not measured |}} \
        [read_text $cases/run/spec/table.md]]
    set values [regsub -all -line {^bandwidth,.*\n} [read_text $cases/run/spec/values.csv] {}]
    lassign [run_case unmeasured spec/table.md $table spec/values.csv $values] status message
    list $status [string match {*bandwidth: no figure, and no reason in the pending list*} $message]
} -result {1 1}

test datasheet-5.8 {a row not measured that values.csv holds fails} -body {
    set table [string map {{| at least 200 | 308.32 | kHz | ss | 308.32 | 450.88 | met on the schematic |} {| at least 200 |  | kHz |  |  |  | not measured |}} \
        [read_text $cases/run/spec/table.md]]
    lassign [run_case measured spec/table.md $table] status message
    list $status [string match {*bandwidth: not measured, yet values.csv holds its values*} $message]
} -result {1 1}

test datasheet-5.9 {a worst in values.csv that table.md does not print fails} -body {
    lassign [run_case other_worst spec/values.csv [string map {-3.5106 -4.5106} [read_text $cases/run/spec/values.csv]]] status message
    list $status [string match {*dc_offset: the worst of values.csv*} $message]
} -result {1 1}

test datasheet-5.10 {a configured row missing from table.md fails} -body {
    set table [regsub -line {^\| dc_offset .*$\n} [read_text $cases/run/spec/table.md] {}]
    lassign [run_case no_row spec/table.md $table] status message
    list $status [string match {*table.md has no row dc_offset*} $message]
} -result {1 1}

test datasheet-5.11 {a run with no report.json fails} -body {
    lassign [run_case no_report report.json delete] status message
    list $status [string match {*report.json: no such file*} $message]
} -result {1 1}

test datasheet-5.12 {a run whose inputs have changed since fails} -body {
    set report [string map [list {"inputs": {}} "\"inputs\": {\"tests/cases/datasheet/flutia.toml\": \"[string repeat 0 64]\"}"] \
        [read_text $cases/run/report.json]]
    lassign [run_case stale report.json $report] status message
    list $status [string match {*inputs changed since the run: tests/cases/datasheet/flutia.toml*} $message]
} -result {1 1}

test datasheet-5.13 {a run of another configuration fails} -body {
    lassign [run_case other report.json [string map {{"name": "flutia"} {"name": "gdc_core"}} [read_text $cases/run/report.json]]] status message
    list $status [string match {*not a run of the configuration flutia*} $message]
} -result {1 1}

test datasheet-5.14 {a missing plot fails} -body {
    set folder [file join [temporaryDirectory] no_plot]
    file delete -force $folder
    file mkdir $folder/doc
    list [catch {exec tclsh $root/scripts/datasheet.tcl -config tests/cases/datasheet/flutia.toml \
        -pending $cases/pending $cases/run $folder/doc/datasheet.rst 2>@1} message] \
        [string match {*datasheet_zt.png: no such plot*} $message] [file exists $folder/doc/datasheet.rst]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test datasheet-5.15 {the unmet rows with their best figures and reasons} -body {
    lassign [run_case unmet] status message text
    table_under $text "Unmet rows"
} -result {{{self-checking bench and reset test in Icarus} {at most 0} none {not built yet: the sequencer's self-checking bench}} {bandwidth_stretch {at least 1000 kHz} {450.9 kHz (ff)} {stretch row, which gates nothing}} {{sigma over mean of the leakage read} {at most 0.02} {0.09157 (tt, sigma/mean of 20 samples)} {stretch row, which gates nothing}}}

cleanupTests
