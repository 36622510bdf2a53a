#!/usr/bin/env tclsh
# the datasheet is written from one whole signoff run folder (build/signoff/flutia), and the plots must already be beside it

set root [file dirname [file dirname [file normalize [info script]]]]
# vint's bound only; out's bound (out's swing over |Zt|) is the smaller above about 16 kHz, and no bench measures out's swing
set range_frequencies {100 1e3 10e3}
set model_names {ci_ff vint_low_mv vint_high_mv recover_ms recover_pos_ms recover_neg_ms}
set plots {
    datasheet_zt.png {Transimpedance against frequency at each corner (ac bench). The legend gives the -3 dB point read from the plotted data.}
    datasheet_noise.png {Input-referred current noise density at zero leakage (noise bench), with its integral from 100 Hz to 100 kHz.}
    datasheet_wake.png {Output after power-down is released with 1 nA at the input (wake bench). The dashed lines mark the rise of ready.}
    gdc_core_layout.png {The drawn G_DC core, gdc_core.}
}
set port_functions {
    in {in {sensor current, held at vref while the channel is powered and vint is within its swing; in power-down in is not held, and a DC leakage drives it beyond avdd or avss until a junction conducts}}
    out {out {vref + Zt i_in, load 5 pF}}
    dcout {out {H(s) output for the leakage read, load up to 1 pF, no DC load}}
    pd {in {power-down, high is off, dvdd levels. Hold pd high until avdd and dvdd are both within 1.62 to 1.98 V. With pd low, power-up is shown only for the 100 us supply ramps of the power-up rows; a slower ramp with pd low can end the wake-up sequence while the supply still rises, and vint can then sit at its rail for milliseconds after ready}}
    clk {in {100 kHz sequencer clock}}
    ready {out {high once the wake-up sequence is done}}
    avdd {supply {analog supply, 1.62 to 1.98 V}}
    avss {supply {analog ground}}
    dvdd {supply {sequencer, power-on reset and the input side of the level shifters}}
    dvss {supply {digital ground}}
}

# the condition under which a bench's rows hold, added to each row's text
set bench_conditions {
    powerup {measured with pd low through supply ramps of 100 us; with slower ramps, hold pd high until avdd and dvdd are both within 1.62 to 1.98 V}
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# configuration, the small part of toml that signoff's files use

proc toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'\s*(?:#.*)?$} $text -> body]} {
        return $body
    }
    if {[regexp {^(true|false)\s*(?:#.*)?$} $text -> word]} {
        return [expr {$word eq "true"}]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)\s*(?:#.*)?$} $text -> number]} {
        return [string map {_ {}} $number]
    }
    if {[string index $text 0] in {[ \{}} {
        set depth 0
        set quoted 0
        for {set i 0} {$i < [string length $text]} {incr i} {
            set char [string index $text $i]
            if {$quoted} {
                if {$char eq "\\"} {
                    incr i
                } elseif {$char eq "\""} {
                    set quoted 0
                }
            } elseif {$char eq "\""} {
                set quoted 1
            } elseif {$char in {[ \{}} {
                incr depth
            } elseif {$char in {] \}}} {
                incr depth -1
                if {$depth == 0} {
                    if {![regexp {^\s*(?:#.*)?$} [string range $text [expr {$i + 1}] end]]} {
                        break
                    }
                    return [string range $text 0 $i]
                }
            }
        }
    }
    error "$where: cannot read the value $text"
}

# returns the top-level keys and a list of {table keys} for every [table] and [[table]], includes first
proc read_config {path} {
    global root
    set top {}
    set tables {}
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]\s*(?:#.*)?$} $line -> name] ||
                [regexp {^\[\s*([\w.-]+)\s*\]\s*(?:#.*)?$} $line -> name]} {
            lappend tables [list $name {}]
            set current [expr {[llength $tables] - 1}]
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:$number: cannot read this line"
        }
        set value [toml_value $text $path:$number]
        if {$current eq ""} {
            dict set top $key $value
        } else {
            lset tables $current 1 [dict replace [lindex $tables $current 1] $key $value]
        }
    }
    set included {}
    if {[dict exists $top include]} {
        set names [list [dict get $top include]]
        if {[string index [lindex $names 0] 0] eq "\["} {
            set names [lmap name [regexp -all -inline {"[^"]*"} [lindex $names 0]] {string trim $name \"}]
        }
        foreach name $names {
            lassign [read_config [file join $root $name]] keys more
            lappend included {*}$more
        }
    }
    return [list $top [concat $included $tables]]
}

proc config_tables {tables kind} {
    set found {}
    foreach table $tables {
        if {[lindex $table 0] eq $kind} {
            lappend found [lindex $table 1]
        }
    }
    return $found
}

# signoff's tables

proc split_csv_line {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field comma rest]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field comma rest]} {
            lappend fields $field
        } else {
            error "unbalanced quotes"
        }
        if {$comma eq ""} {
            return $fields
        }
    }
}

# values.csv: a dict from row name to its list of {value where netlist}
proc read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {split_csv_line [string trimright $line \r]} fields] || [llength $fields] != 5} {
            error "$path:$number: not five fields"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path:$number: not a number: $value"
        }
        if {$netlist ni {layout schematic configured}} {
            error "$path:$number: netlist is not layout, schematic or configured: $netlist"
        }
        dict lappend values $row [list [expr {double($value)}] $where $netlist]
    }
    return $values
}

# table.md: a list of dicts, one a row, with the columns' names as keys
proc read_table {path} {
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    set lines [split [string trimright [read_text $path] \n] \n]
    set header [lmap cell [split [string trim [lindex $lines 0] |] |] {string trim $cell}]
    if {$header ne $columns} {
        error "$path: the header is not: [join $columns {, }]"
    }
    if {[string trim [lindex $lines 1]] ne "[string repeat |--- [llength $columns]]|"} {
        error "$path:2: not the line under the header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
            error "$path:$number: not a table row"
        }
        set cells [lmap cell [split [string map {\\| \x01} $inner] |] {string trim [string map {\x01 |} $cell]}]
        if {[llength $cells] != [llength $columns]} {
            error "$path:$number: [llength $cells] cells, not [llength $columns]"
        }
        set row {}
        foreach column $columns cell $cells {
            dict set row $column $cell
        }
        lappend rows $row
    }
    return $rows
}

proc read_pending {path} {
    set pending {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: no reason after the key"
        }
        dict set pending $key [string trim $reason]
    }
    return $pending
}

proc pending_reason {pending key} {
    dict for {pattern reason} $pending {
        if {[string match $pattern $key]} {
            return $reason
        }
    }
    return ""
}

# figures printed as "name = number" in a run log, each exactly once
proc read_figures {path names} {
    set text [read_text $path]
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(.*?)\\s*$" $text]
        if {![llength $found]} {
            error "$path: no $name"
        }
        if {[llength $found] > 2} {
            error "$path: $name is printed more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# judging and picking

proc margin {value low high} {
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# entries are {value where ...}; the worst has the least margin, the best the most, the first of equals wins
proc worst_entry {entries low high} {
    set worst ""
    foreach entry $entries {
        set m [margin [lindex $entry 0] $low $high]
        if {$worst eq "" || $m < $worst_margin} {
            set worst $entry
            set worst_margin $m
        }
    }
    if {$worst eq ""} {
        error "no values"
    }
    return $worst
}

proc best_entry {entries low high} {
    set best ""
    foreach entry $entries {
        set m [margin [lindex $entry 0] $low $high]
        if {$best eq "" || $m > $best_margin} {
            set best $entry
            set best_margin $m
        }
    }
    if {$best eq ""} {
        error "no values"
    }
    return $best
}

# peak sine current that keeps vint within the smaller of its two swings about vref
proc input_range {ci_ff low_mv high_mv frequency} {
    if {$ci_ff <= 0} {
        error "Ci of $ci_ff fF"
    }
    if {$low_mv >= 0 || $high_mv <= 0} {
        error "vint's limits of $low_mv mV and $high_mv mV do not lie either side of vref"
    }
    set swing [expr {min(-$low_mv, $high_mv) * 1e-3}]
    return [expr {2 * acos(-1) * $frequency * $ci_ff * 1e-15 * $swing}]
}

# text

proc number_text {value} {
    return [format %.4g $value]
}

proc frequency_text {hertz} {
    foreach {scale unit} {1e6 MHz 1e3 kHz} {
        if {$hertz >= $scale} {
            return "[format %g [expr {$hertz / $scale}]] $unit"
        }
    }
    return "[format %g $hertz] Hz"
}

proc current_text {amps} {
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA} {
        if {abs($amps) >= $scale} {
            return "[format %.3g [expr {$amps / $scale}]] $unit"
        }
    }
    return "[format %.3g [expr {$amps / 1e-15}]] fA"
}

proc limit_text {low high unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$low ne "" && $high ne ""} {
        return "[number_text $low] to [number_text $high]$unit"
    }
    if {$low ne ""} {
        return "at least [number_text $low]$unit"
    }
    if {$high ne ""} {
        return "at most [number_text $high]$unit"
    }
    return "none"
}

# "ff temp=70.0" reads "ff, 70 C", and "tt sample 11" reads "tt, sample 11"
proc where_text {where} {
    if {[string match {*, *} $where]} {
        return $where
    }
    set parts {}
    foreach word [split $where " "] {
        if {[regexp {^temp=(.*)$} $word -> value]} {
            lappend parts "[format %g $value] C"
        } elseif {[regexp {^vdd=(.*)$} $word -> value]} {
            lappend parts "[format %g $value] V"
        } elseif {[lindex $parts end] eq "sample"} {
            lset parts end "sample $word"
        } else {
            lappend parts $word
        }
    }
    return [join $parts ", "]
}

proc status_text {status} {
    if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status -> word schematic stretch]} {
        error "unknown status: $status"
    }
    return $word$stretch
}

proc rst_escape {text} {
    set text [string map {\\ \\\\ * \\* | \\| ` \\` _ \\_} $text]
    return $text
}

proc list_table {header rows {widths ""}} {
    set lines {".. list-table::" "   :header-rows: 1"}
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            if {[string trim $cell] eq ""} {
                error "an empty cell in the row: $row"
            }
            lappend lines "   [expr {$first ? "*" : " "}] - [rst_escape $cell]"
            set first 0
        }
    }
    return [join $lines \n]
}

proc heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# the run

proc extracted_cells {folder bench} {
    set files [glob -nocomplain -directory [file join $folder spec $bench] */cells.spice]
    if {![llength $files]} {
        error "[file join $folder spec $bench]: no run folder with its cells.spice"
    }
    set cells {}
    foreach path $files {
        foreach {line cell} [regexp -all -inline -line {^\* (\S+), extracted by} [read_text $path]] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return [lsort $cells]
}

# in a configuration of kind models, signoff calls a bench with no schematic cell configured
proc source_text {bench netlist extracted} {
    if {$bench eq "model"} {
        return model
    }

    # the sequencer's benches simulate its RTL and read back its routed, extracted layout
    if {$bench eq "seq"} {
        return "schematic (RTL in Icarus)"
    }
    if {$bench eq "flow"} {
        return "extracted (routed sequencer)"
    }
    if {$netlist eq "layout" || $netlist eq "configured" && [llength $extracted]} {
        return "extracted layout"
    }
    if {$netlist eq "configured"} {
        error "$bench: a configured netlist that is not an extracted layout"
    }
    if {[llength $extracted]} {
        return "schematic, [join $extracted {, }] extracted"
    }
    return schematic
}

# every input of the run outside build/ must be unchanged, so the commit named is the one that was run
proc run_inputs {report} {
    if {![regexp {"inputs"\s*:\s*\{([^{}]*)\}} $report -> inputs]} {
        error "report.json: no inputs"
    }
    set paths {}
    foreach {pair path hash} [regexp -all -inline {"([^"]+)"\s*:\s*"([0-9a-f]{64})"} $inputs] {
        if {![string match build/* $path]} {
            lappend paths $path $hash
        }
    }
    return $paths
}

proc stale_inputs {report} {
    global root
    set changed {}
    foreach {path hash} [run_inputs $report] {
        set file [file join $root $path]
        if {![file isfile $file] || [lindex [exec sha256sum $file] 0] ne $hash} {
            lappend changed $path
        }
    }
    return $changed
}

proc run_text {folder name} {
    global root
    set path [file join $folder report.json]
    set report [read_text $path]
    if {![regexp {"name"\s*:\s*"([^"]*)"} $report -> reported] || $reported ne $name} {
        error "$path: not a run of the configuration $name"
    }
    if {![regexp {"verdict"\s*:\s*"([A-Z]+)"} $report -> verdict]} {
        error "$path: no verdict"
    }
    set changed [stale_inputs $report]
    if {[llength $changed]} {
        error "$path: inputs changed since the run: [join $changed {, }]"
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    set date [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
    set paths [lmap path [dict keys [run_inputs $report]] {
        expr {[file pathtype $path] eq "relative" ? $path : [continue]}
    }]
    set dirty [expr {[llength $paths] ? [exec git -C $root status --porcelain -- {*}$paths] : ""}]
    set text "``signoff run signoff/$name.toml`` on commit $commit"
    if {$dirty ne ""} {
        append text " with uncommitted changes"
    }
    return [list "$text, dated $date" $verdict]
}

# the document

# a row's text as the datasheet prints it, with its bench's condition where it has one
proc shown_title {title bench} {
    global bench_conditions
    if {[dict exists $bench_conditions $bench]} {
        return "$title ([dict get $bench_conditions $bench])"
    }
    return $title
}

proc rows_of_run {folder specs pending name} {
    set table [read_table [file join $folder spec table.md]]
    set values [read_values [file join $folder spec values.csv]]
    set by_title {}
    foreach spec $specs {
        set title [expr {[dict exists $spec about] ? [dict get $spec about] : [dict get $spec name]}]
        if {[dict exists $by_title $title]} {
            error "two rows read $title"
        }
        dict set by_title $title $spec
    }
    set seen {}
    set rows {}
    foreach line $table {
        set title [dict get $line Row]
        if {![dict exists $by_title $title]} {
            error "table.md: the row '$title' is not in the configuration"
        }
        set spec [dict get $by_title $title]
        set row [dict get $spec name]
        lappend seen $row
        set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
        set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set status [status_text [dict get $line Status]]
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        set record [dict create name $row title [shown_title $title $bench] limit [limit_text $low $high $unit] status $status \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}] \
            reason [pending_reason $pending $name:spec:$row]]
        if {$status eq "not measured"} {
            if {[llength $entries]} {
                error "$row: not measured, yet values.csv holds its values"
            }
            if {[dict get $record reason] eq ""} {
                error "$row: no figure, and no reason in the pending list"
            }
            lappend rows $record
            continue
        }
        if {![llength $entries]} {
            error "$row: $status, yet values.csv holds no value"
        }
        lassign [worst_entry $entries $low $high] value where netlist
        set printed [dict get $line Worst]
        if {![string is double -strict $printed] || abs($value - $printed) > 1e-4 * abs($printed) + 1e-12 ||
                $where ne [dict get $line Where]} {
            error "$row: the worst of values.csv, $value at $where, is not table.md's $printed at [dict get $line Where]"
        }
        set extracted [expr {$bench eq "model" ? {} : [extracted_cells $folder $bench]}]
        lassign [best_entry $entries $low $high] best best_where
        dict set record worst [string trim "[number_text $value] $unit"]
        dict set record where [where_text $where]
        dict set record best [string trim "[number_text $best] $unit"]
        dict set record best_where [where_text $best_where]
        dict set record source [source_text $bench $netlist $extracted]
        lappend rows $record
    }
    foreach spec $specs {
        if {[dict get $spec name] ni $seen} {
            error "table.md has no row [dict get $spec name]"
        }
    }
    return $rows
}

proc model_section {folder corners} {
    global range_frequencies model_names
    set range_rows {}
    set recover_rows {}
    foreach corner $corners {
        set figures [read_figures [file join $folder spec model $corner command.log] $model_names]
        dict with figures {
            set row [list $corner [number_text $ci_ff] "[number_text $vint_low_mv] to [number_text $vint_high_mv]"]
            foreach frequency $range_frequencies {
                lappend row [current_text [input_range $ci_ff $vint_low_mv $vint_high_mv $frequency]]
            }
            lappend range_rows $row
            lappend recover_rows [list $corner [number_text $recover_pos_ms] [number_text $recover_neg_ms] [number_text $recover_ms]]
        }
    }
    set header [list corner "Ci (fF)" "vint - vref (mV)"]
    foreach frequency $range_frequencies {
        lappend header [frequency_text $frequency]
    }
    return [list [list_table $header $range_rows] \
        [list_table {corner "+1 nA step (ms)" "-1 nA step (ms)" "recovery (ms)"} $recover_rows]]
}

proc ports_rows {netlist} {
    global port_functions
    if {![regexp -line {^\.subckt\s+flutia\s+(.*)$} [read_text $netlist] -> ports]} {
        error "$netlist: no .subckt flutia"
    }
    set rows {}
    foreach port $ports {
        if {![dict exists $port_functions $port]} {
            error "$netlist: the port $port has no description"
        }
        lappend rows [list $port {*}[dict get $port_functions $port]]
    }
    if {[llength $rows] != [dict size $port_functions]} {
        error "$netlist: ports described that the cell does not have"
    }
    return $rows
}

proc document {folder config pending_path output} {
    global root plots
    lassign [read_config $config] top tables
    set name [expr {[dict exists $top name] ? [dict get $top name] : [file rootname [file tail $config]]}]
    set specs [config_tables $tables spec]
    set corners [config_tables $tables corner]
    set pending [read_pending $pending_path]
    lassign [run_text $folder $name] run verdict
    set rows [rows_of_run $folder $specs $pending $name]
    lassign [model_section $folder [lmap corner $corners {dict get $corner name}]] range_table recover_table

    set directory [file dirname $output]
    foreach {image caption} $plots {
        if {![file isfile [file join $directory $image]]} {
            error "[file join $directory $image]: no such plot"
        }
    }

    set corner_rows {}
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ? "[dict get $corner res] resistors and capacitors" : "typical"}]
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner temp] C" $passives]
    }

    set result_rows {}
    set unmet_rows {}
    foreach row $rows {
        set measured [expr {[dict get $row status] ne "not measured"}]
        lappend result_rows [list [dict get $row title] [dict get $row limit] \
            [expr {$measured ? [dict get $row worst] : "none"}] \
            [expr {$measured ? [dict get $row where] : "none"}] \
            [expr {$measured ? [dict get $row source] : "not run"}] [dict get $row status]]
        if {[dict get $row status] in {met measured}} {
            continue
        }
        set reason [dict get $row reason]
        if {$reason eq ""} {
            set reason [expr {[dict get $row stretch] ? "stretch row, which gates nothing" : "not in the pending list"}]
        }
        set best [expr {$measured ? "[dict get $row best] ([dict get $row best_where])" : "none"}]
        lappend unmet_rows [list [dict get $row title] [dict get $row limit] $best $reason]
    }

    set text {}
    lappend text [heading "flutia datasheet" =] ""
    lappend text [join {
        "flutia is the current front end of one nanopore channel, a hard macro on SkyWater SKY130."
        "A sensor current is integrated on a 100 fF capacitor (Ci), and a differentiator restores a flat"
        "transimpedance of 100 MOhm from 100 Hz to beyond 200 kHz. A slow servo, an inverting PI stage"
        "H(s) that drives a linear transconductor G_DC, drains the sensor's DC leakage of either sign,"
        "so the integrator never saturates and no switch opens during a record. The channel runs from one"
        "1.62 to 1.98 V analog supply over 0 to 70 C, has a power-down pin, and wakes up through a"
        "small sequencer on its own supply."
    } \n] ""
    lappend text [heading Ports -] "" [list_table {port direction function} [ports_rows [file join $root spice flutia.spice]] {12 12 76}] ""
    lappend text [heading Corners -] ""
    lappend text "Every row is judged at each corner below unless it names fewer. A row that also sweeps a condition (temperature, supply order) gives the worst point in its where column." ""
    lappend text [list_table {corner process avdd temperature passives} $corner_rows] ""
    lappend text [heading Results -] ""
    lappend text [join [list \
        "Every figure is from $run, whose verdict was SIGNOFF $verdict. The worst figure is the one" \
        "nearest its limit. A figure marked model comes from the Verilog-A model, and one marked schematic" \
        "simulates each block from its schematic except the cells named as extracted, which are their" \
        "drawn layouts with their extracted capacitances. This datasheet and its plots are written from" \
        "that run by ``make datasheet`` (scripts/datasheet.tcl and scripts/plot.tcl)."] \n] ""
    lappend text [list_table {row limit worst where source status} $result_rows {22 16 12 16 20 14}] ""
    lappend text [heading "Unmet rows" -] ""
    if {[llength $unmet_rows]} {
        lappend text "These rows are missed or were not measured. The best figure is the one furthest inside the limit." ""
        lappend text [list_table {row limit best reason} $unmet_rows {20 16 20 44}] ""
    } else {
        lappend text "Every row is met." ""
    }
    lappend text [heading "Input range" -] ""
    lappend text [rst_escape [join {
        "The input range is the smaller of two bounds: vint's swing about vref, i = 2 pi f Ci dV, and"
        "out's swing about vref divided by |Zt|. In the first, dV is the smaller of vint's two swings"
        "about vref. Ci and the swings are the figures that the model bench of the same run prints at"
        "each corner, and the currents are peak values. Because |Zt| = Rd Cd / Ci in the band, out's"
        "bound is the smaller above f = dVout / (2 pi Rd Cd dV), where dVout is out's smaller swing"
        "about vref. Both smaller swings run from vref down towards avss, so the two bounds meet near"
        "1 / (2 pi Rd Cd), about 16 kHz for 100 MOhm and 100 fF. Above that frequency the range is"
        "out's bound, which lies below vref / |Zt|: 7 nA for a vref of 0.7 V and 100 MOhm. No bench of"
        "the run measures out's swing, so the table gives vint's bound at 10 kHz and below, and no"
        "column above it."
    } \n]] ""
    lappend text $range_table ""
    lappend text [heading "Overload recovery" -] ""
    lappend text [join {
        "After a 1 nA step of either sign the integrator saturates, and the servo slews until vint is"
        "back within 50 mV of vref. The times are from the model bench of the same run, on the model"
        "with the integrator's output limits. The last column is the figure that the recover row judges."
    } \n] ""
    lappend text $recover_table ""
    lappend text [heading Plots -] ""
    lappend text "The plots are drawn from the data that the ac, noise and wake benches of the same run write." ""
    foreach {image caption} $plots {
        lappend text ".. figure:: $image" "" "   $caption" ""
    }

    # a failed run leaves the previous datasheet as it was
    set file [open $output.new w]
    puts -nonewline $file [join $text \n]
    close $file
    file rename -force $output.new $output
}

if {[info script] eq $::argv0} {
    set config [file join $root signoff flutia.toml]
    set pending [file join $root signoff pending]
    set arguments {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -config {set config [lindex $argv [incr i]]}
            -pending {set pending [lindex $argv [incr i]]}
            default {lappend arguments [lindex $argv $i]}
        }
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/datasheet.tcl ?-config FILE? ?-pending FILE? FOLDER OUTPUT"
        exit 2
    }
    lassign $arguments folder output
    if {[catch {document $folder $config $pending $output} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    puts "wrote $output"
}
