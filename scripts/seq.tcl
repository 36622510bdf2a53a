source [file join [file dirname [file normalize [info script]]] ports.tcl]

namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable supplies {dvdd dvss}
    variable benches {
        flutia_seq_tb {rtl/tb/flutia_seq_tb.sv rtl/flutia_seq.sv}
        flutia_seq_reset_tb {rtl/tb/flutia_seq_reset_tb.sv rtl/flutia_seq.sv}
    }
}

# log parsing

proc seq::failure_count {log} {
    set lines [regexp -all -inline -line {^failures\M.*$} $log]
    if {[llength $lines] != 1} {
        error "expected one failures line, found [llength $lines]"
    }
    if {![regexp {^failures = ([0-9]+)$} [lindex $lines 0] -> count]} {
        error "garbled failures line: [lindex $lines 0]"
    }
    return [scan $count %d]
}

proc seq::total {logs} {
    set sum 0
    foreach log $logs {
        incr sum [failure_count $log]
    }
    return $sum
}

# compile and run

proc seq::read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc seq::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc seq::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name not found"
    }
}

proc seq::run_bench {name sources dir} {
    variable root
    set image [file join $dir $name.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }

    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} output]} {
        write_file [file join $dir $name.compile.log] $output
        error "$name does not compile:\n$output"
    }

    set status [catch {exec vvp -n $image 2>@1} output]
    write_file [file join $dir $name.log] $output
    if {$status} {
        error "$name ended abnormally: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc seq::main {} {
    variable root
    variable benches
    variable supplies
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    tool iverilog
    tool vvp

    # iverilog takes TEMP as its temporary folder, and make may pass the corner's temperature in it
    unset -nocomplain ::env(TEMP) ::env(TMP)

    set failures 0
    set problems [ports::problems [read_file $::env(SIGNOFF_NETLIST)] [read_file [file join $root rtl/flutia_seq.sv]] \
        flutia_seq flutia_seq $supplies]
    foreach problem $problems {
        puts "port check: $problem"
        incr failures
    }

    set logs {}
    foreach {name sources} $benches {
        set log [run_bench $name $sources $dir]
        foreach line [lrange [regexp -all -inline -line {^FAIL.*$} $log] 0 19] {
            puts "$name: $line"
        }
        if {[catch {failure_count $log} message]} {
            error "$name: $message"
        }
        lappend logs $log
    }

    puts "failures = [expr {$failures + [total $logs]}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch seq::main message]} {
        puts stderr "seq: $message"
        exit 1
    }
}
